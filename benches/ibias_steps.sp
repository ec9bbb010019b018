* Lunba reference current absent and doubled

.include circuits/lunba_lna.spice
.include benches/mixer_quad.spice
.include benches/lunba_fixture.spice

* the reference steps to 100u + extra at fault_t and back at return_t
.param extra=-100u fault_t=1.5u return_t=21.5u stop_t=25u
.csparam fault_s={fault_t}
.csparam return_s={return_t}
.csparam stop_s={stop_t}
.csparam vdd_v={vdd}

* supply and device in high gain, input idle
Vsupply supply 0 {vdd}
Xfix rfin outp outn gain_lo pd supply lunba_fixture
Rsource rfin 0 50
Rgain gain_lo 0 1k

* pd driver, held low
Vpd pd_drive 0 0
Rpd pd_drive pd 1k

* add to the fixture's 100 uA reference
Istep 0 xfix.ibias pwl(0 0 {fault_t} 0 {fault_t+10n} {extra} {return_t} {extra} {return_t+10n} 0)

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsupply) v(outp) v(outn) v(xfix.vdd) v(xfix.vss) v(xfix.ibias) v(xfix.xload.mid)
save v(xfix.xdut.gp) v(xfix.xdut.gn) v(xfix.xdut.sp) v(xfix.xdut.sn)
save v(xfix.xdut.xcore.dp) v(xfix.xdut.xcore.dn)
save v(xfix.xdut.xatten.sw) v(xfix.xdut.xatten.id) v(xfix.xdut.xatten.is)
save v(xfix.xdut.xatten.od) v(xfix.xdut.xatten.os)
save v(pd) v(xfix.xdut.cg) v(xfix.xdut.xbias.pdc) v(xfix.xdut.xatten.swpd)
echo "fault_s = $&fault_s" > ibias_setup.txt
echo "return_s = $&return_s" >> ibias_setup.txt
echo "stop_s = $&stop_s" >> ibias_setup.txt
echo "vdd_v = $&vdd_v" >> ibias_setup.txt

* reference absent, then doubled
foreach case absent doubled
  tran 1n $&stop_s 0 2n
  wrdata ibias_{$case}.txt i(vsupply) v(outp) v(outn) v(xfix.vdd) v(xfix.vss) v(xfix.ibias) v(xfix.xload.mid) v(xfix.xdut.gp) v(xfix.xdut.gn) v(xfix.xdut.sp) v(xfix.xdut.sn) v(xfix.xdut.xcore.dp) v(xfix.xdut.xcore.dn) v(xfix.xdut.xatten.sw) v(xfix.xdut.xatten.id) v(xfix.xdut.xatten.is) v(xfix.xdut.xatten.od) v(xfix.xdut.xatten.os) v(pd) v(xfix.xdut.cg) v(xfix.xdut.xbias.pdc) v(xfix.xdut.xatten.swpd)
  alterparam extra=100u
  reset
end
.endc

.end
