* Stand-in for rld_ls, rld_pre and rld_vddl_detect whose run stops at 400 ns
* The cells are those of standin_shifter.spice; the breakpoint ends the
* transient early, as a timestep failure would.

.include standin_shifter.spice

.control
stop when time > 400n
.endc
