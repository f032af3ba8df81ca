pipcal-lna whole circuit: radar mode during the search and after done

* RADAR MODE AND PORT
* The pulses are those of pd_cycle. cal_sar sees bypass through the mode gate
* as pd, so the first pulse must restart the search, and the second must leave
* the code held.
vpd pd_source 0 0
vbypass bypass_source 0 pwl(0 0 31.5u 0 31.502u {vdd_logic} 37.5u {vdd_logic} 37.502u 0
+ 178.5u 0 178.502u {vdd_logic} 181.5u {vdd_logic} 181.502u 0)
vport emf 0 0

.save v(bypass)

.control
set cycle_pin = bypass
tran 1u 192u
.endc

.include benches/top_common.spice
.include benches/cycle.ctl
.end
