* The cells of bench ac
* lunba_core, extracted by Magic
