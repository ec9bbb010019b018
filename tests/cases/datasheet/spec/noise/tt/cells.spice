* The cells of bench noise
* lunba_core, extracted by Magic
