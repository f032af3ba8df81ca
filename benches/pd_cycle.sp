pipcal-lna whole circuit: pd during the search and after done

* POWER-DOWN AND PORT
* The first pulse rises within the MSB strobe (31 to 33 us) and spans three
* clock edges, so the MSB is decided on a dead bias and only a restart lands
* the right code. The restarted search ends at about 157 us, and the second
* pulse comes after its calibration error window.
vpd pd_source 0 pwl(0 0 31.5u 0 31.502u {vdd_logic} 37.5u {vdd_logic} 37.502u 0
+ 178.5u 0 178.502u {vdd_logic} 181.5u {vdd_logic} 181.502u 0)
vbypass bypass_source 0 0
vport emf 0 0

.save v(pd)

.control
set cycle_pin = pd
tran 1u 192u
.endc

.include benches/top_common.spice
.include benches/cycle.ctl
.end
