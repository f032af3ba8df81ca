pipcal-lna radar-mode S-parameters with a 100 ohm differential output port
.include spice/lna_analog.spice
.include benches/bench_models.spice
.include benches/rf_fixture.spice

* PORTS AND BALUN
v1 pin 0 dc 0 ac 1 portnum 1 z0 50
xbalun pin 0 rf_inp rf_inn rf_ct balun
v2 rf_outp rf_outn dc 0 portnum 2 z0 100

* ngspice writes no S-parameters when the deck has a .save list, so this deck
* saves every node.

.control
.include benches/trim.ctl

* S-PARAMETERS
* The sweep covers the stability range that the script reads as well as the
* band, at 100 points a decade.
alter vbypass dc = $high
sp dec 100 0.1e9 100e9
wrdata sparam.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
