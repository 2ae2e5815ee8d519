# After global routing, ORFS redefines the clock with its period alone, which
# moves the strobe's fall from 4.95 ns to 5 ns for detailed routing and the
# final reports, so the constraints are read again.
read_sdc $::env(ADAPT_SDC)
set_propagated_clock [all_clocks]
