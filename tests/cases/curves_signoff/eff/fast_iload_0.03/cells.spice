* The cells of bench
* cb_core, extracted by Magic
* cb_softstart
* cb_nonoverlap
* cb_power
