pipcal-lna whole circuit: calibration with a pd pulse ahead of the first strobe

* POWER-DOWN AND PORT
* The pulse falls between two clock edges, just before the strobe of the MSB,
* and the restarted search needs about 30 us more than the normal one.
vpd pd_source 0 pwl(0 0 30.3u 0 30.302u {vdd_logic} 30.8u {vdd_logic} 30.802u 0)
vbypass bypass_source 0 0
vport emf 0 0

.control
tran 1u 175u
.endc

.include benches/top_common.spice
.end
