* The cells of bench sp
* lunba_core, extracted by Magic
