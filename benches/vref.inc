* VREF, the bandpass comparator's reference: 114 mV differential. Its value
* is set here alone; benches/reference.inc drives the vrefp and vrefn pins
* with it, and the comparators bench takes it for its own reference.
.param vref=0.114
