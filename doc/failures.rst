Design failures
===============

Each note gives what failed, the cause and the fix. The runs were schematic runs at the typical corner unless a note says otherwise.

DAC units off by 18.6 % at code 13
   The plain NMOS units sat at 0.6-1.0 V of VDS while the reference diode sat at 0.34 V, and these low-VGS devices have a strong output slope (about 12 % even at L = 4 um). Every unit now has a cascode biased from a stacked diode on ``iref``, which leaves +0.35 %.

V-to-I offset of -4.8 mV (-1.2 % of I_ref)
   The OTA output has to reach the follower gate (0.4 V plus VGS), which left the feedback-side input device under 0.2 V and the OTA with about 30 dB of gain. A wide weak-inversion PMOS pair with its bodies on ``vdda`` and 8 um loads brought the offset to -1.6 mV at tt and -2.9 mV at ss_cold.

V-to-I follower near triode at ss_cold
   The narrow turnaround diode had a large VSG and left the follower 0.11 V of VDS. The diode was widened to 64/8.

V-to-I phase margin of 54 degrees
   The first input pair (64/4) put its gate capacitance on the follower source, which made a second pole near the unity-gain frequency. A 32/2 pair with a 2 pF compensation capacitor gives 77-81 degrees at every corner.

Sense output of the PMOS mirror reading 6.7 % high
   The replica output works at about 0.3 V of VSD and the sense output at about 1 V, and the short-channel mirror has an Early voltage under 10 V. The sense current read 6.7 % high at tt and 12.8 % high at 1.35 V and -40 C. A PMOS cascode on the sense output only, with its gate one VSG below ``vb`` from a diode tapped off the DAC current, brings the error to -0.07 % and -0.45 %.

S11 depends on the load
   The first match gave -8.1 dB with the 100 ohm port and -10.2 dB with the mixer load, because the input impedance of the common-base pair follows its load. The balun secondary was brought from 0.2 to 0.17 nH and C_in from 80 to 170 fF, so both loads meet the typical stretch goal.

Load resistor noise
   R_L = 20 ohm made 9.6 % of the output noise. At 5 ohm the noise figure at ss_hot went from about 4.8 to 4.5 dB, with mu still above 1.1.

Cross-coupling capacitor left at 363 fF
   A sweep left Cc at 363 fF in the description. It was found when the files were read back and retuned at 300 fF.

Port resistor at the wrong temperature
   ``temp=16.85`` on the port resistor gave the noise of 317 K, because ngspice 45 takes a resistor's instance temperature as an offset from 27 C. The noise deck uses ``temp=-10.15``, and the attenuator test case runs at 85 C to hold the script and this setting to a known answer.

Benches lost their vectors
   ``.sp`` writes no S-parameters when a deck has a ``.save`` list, and ``.noise`` keeps nothing under a ``.save`` list that does not name its own vectors. The sparam deck saves every node and the noise deck names the noise vectors. ``setplot noise1`` also failed, because ngspice numbers plots with one counter across analyses, so the deck uses ``setplot previous``.

Comparator decisions alternating near the threshold
   With a NOR SR latch wired straight to the StrongARM outputs, decisions alternated for inputs within about 2.3 mV of the threshold, because the latch's gate load on the outputs depends on its state. Matched inverters now follow the outputs, and the latch is made of NAND gates.

Comparator kickback offset
   The tail switch turned on in about 1 ns and kicked both inputs by about 15 mV. With 2.4 pF on ``vref`` against 2 pF on ``vsense``, about 3 mV of that was differential and decided the compare. A weak pull-down in the strobe inverter now turns the tail on over 6.5 to 9 ns, and the ``vref`` decoupling equals the ``vsense`` capacitor.

Top bench log cut short
   The CPU-time line was written with ``> /dev/stderr``, which reopened the log with truncation and wiped what ngspice had written. The deck appends with ``>>``.

Balun secondary at Q = 18
   The secondary's two coupled halves each had a series resistance for Q = 12 against the half's own inductance. Because the halves are coupled (khalf = 0.5), the whole winding then had Q = 18, and the benches saw too little balun loss. The loss is now split against the whole secondary inductance, and the replica's rsil emitter resistor follows the new half-winding resistance (2.4 ohm). The noise figure at tt rose from 3.37 to 3.74 dB and S11 from -10.5 to -9.9 dB.

Replica ratio taken from the collector current
   The operating-point ratio compared the pair's emitter current with the replica's collector current, so the replica's base current showed up as a 0.5 % error that is not there. Both sides are now emitter currents.

Noise and match margin out of reach together
   We aimed for NF at most 4.6 dB and S11 at most -8.5 dB at every corner before drawing the core. The calibrated current follows 1/R(rsil), so gm spreads about 3:1 from ss_hot to ff_cold. NF is worst at ss_hot (low gm) and S11 at ff_cold (high gm), and every lever moved the two along one trade. Three attempts were made on the schematic, at tt, ss_hot, ff_cold and ss, -40 C with bcs passives:

   - Current alone, with the replica and sense shares halved to pay for it: +35 % gave NF 4.65 dB at ss_hot but S11 -6.9 dB at ff_cold.
   - The match re-centred over a grid of Ls 0.14-0.23 nH, Lp 0.35-0.55 nH and C_in 80-260 fF at +30 % current: the best point had NF 4.44 dB with S11 -6.3 dB, and the best S11 (-8.0 dB) came with NF 5.35 dB.
   - A pattern search over current, Ls, Lp, C_in and Cc (300-700 fF), and the emitter count (6-10 instances a side): the best balanced point left 0.21 dB on both rows.

   At ss_hot the output noise splits into the port 35 %, the balun 21 % (mostly the secondary's series loss against the pair's 8-10 ohm series input), collector shot noise 20 %, base resistance 9 %, the load coils 5 %, R_L 4 % and the mixer 1.5 %. The chosen point is 10 % more current (R_s 973 ohm, R_ref 18.2 kOhm so the codes stay put), Ls 0.16 nH, Lp 0.44 nH and Cc 400 fF. It gives NF 4.78 dB at ss_hot and S11 -7.20 dB at ff_cold, against 4.97 dB and -7.55 dB before. The halved replica share was dropped again, because the current it paid for bought no margin.

Comparator decided by its reset switches
   At ff, 85 C, 1.65 V with wcs passives, one sample of the mismatch set held code 7 with vsense 10 % above vref. The comparator had decided vsense < vref with vsense 19 mV above it. The reset switches shared the deliberately slow strobe inverter with the tail, so the input pair's current flowed into the half-off switches for several nanoseconds, and the switches' own mismatch decided the latch when they let go. The resets now have a fast inverter of their own and open before the tail turns on. The same sample then searched correctly.

Replica matching weakest when hot
   The calibration budget was drawn up at -40 C, where R_ct drops 0.15 V against a VT of 20 mV. At 85 C and the lowest current the drop is about 0.1 V against 31 mV, so the replica's area draw is degenerated less. At ff, 85 C, 1.65 V with wcs passives two of ten samples gave 6.2 % and 7.0 %. The replica is now eight npn13G2 of Nx = 1 in place of four of Nx = 2, which keeps the emitter count and current and halves the replica's variance.

pd pulse between clock edges
   A 0.5 us ``pd`` pulse just ahead of the MSB strobe held code 16 where 12 is right (10.7 % at tt), because cal_sar sampled ``pd`` on clock edges only. A flop set directly by ``pd`` and a two-flop synchroniser now restart the search. The first version gave that flop both an asynchronous set and reset, which Yosys refused for the kit's cells, so the flop is cleared by a synchronous ``armed`` flag after reset instead. A scratch Icarus sweep then showed that a ``pd`` rising exactly at the LSB strobe was missed, because FINISH saw only the second synchroniser flop. FINISH now also reads the first one.

Collector buses of the first placement
   The first placement of the core put 52 fF of wiring on each collector (23 fF of it to vss and 6 fF to ``vb``), 60 fF on each emitter (24 fF of it to the other emitter) and 31 fF on each base. With these loads added to the schematic the gain at ss_hot fell from 13.6 to 7.1 dB and NF rose to 5.19 dB, because the extra collector capacitance detunes the shunt-peaked load, and a smaller coil to retune it lowers the load's parallel resistance (Q times omega L) in proportion. With a third of that collector capacitance the gain at ss_hot is 11.9 dB and NF 4.87 dB, with C_in brought from 170 to 145 fF to absorb the emitter-to-emitter coupling. The collector buses must therefore run on the top metals, short and away from ``vb``.

MIM top plates open in LVS
   TopVia1 was painted 0.42 um wide on the MIM top plates, and Magic's output rule keeps a 0.1 um border, so no via was written and the plates were open. The vias are now painted 0.64 um wide.

TopMetal1 tab under its minimum width
   Rounding to the grid left a 1.635 um TopMetal1 tab, which the kit's deck flagged (TM1.a). The tabs are 1.66 um.

vb split in two
   The strap that joins the upper and lower vb lines had a via at one end only, so LVS saw two vb nets. It has vias at both ends.

Emitter buses coupled by 56 fF
   The first emitter buses ran 0.21 um apart over the whole row, which put 56 fF between ``rf_inp`` and ``rf_inn``. Moving the buses apart and feeding each device through its own finger brought it to 15 fF.

vb bus between the collector buses
   A vb bus between the two collector buses coupled 42 fF to each output. vb now runs as a Metal4 ring outside the rows, and narrower collector buses and stubs brought each output from 83 fF to 42 fF of wiring. Gain at tt on the extracted core went from 8.9 to 10.7 dB.

Output wiring of the drawn core
   On the extracted core the gain at ss_hot was 8.1 dB and NF 5.08 dB, against 13.6 dB and 4.78 dB on the schematic, because each output carried 42 fF of wiring against a load tank of about 80-120 fF a side. The rows were turned so that the collectors face a middle channel that holds both load resistors, whose heads serve as the collector buses, and the replica moved to the row ends. Each output's wiring fell to 19 fF, and the gain at ss_hot rose to 11.3 dB. RL's 40 um wide heads are still about 15 fF of the 25 fF on each side.

Input match with the drawn emitter wiring
   NF at ss_hot stayed at 5.03 dB on the extracted core with the 170 fF C_in, because the emitter wiring (10 fF between the emitters and 18 fF to vss on each) adds to it. C_in is now 145 fF, which gives 4.83 dB at ss_hot and S11 -7.29 dB at ff_cold on the extracted core. Without the wire loads, the schematic then misses S11 at ff_cold by 0.12 dB.

Layout slips on the way
   The replica collectors were left off vb in LVS, because a Metal2 line ended 0.05 um short of its via, and it now runs past the via. A full-height substrate tie beside rows whose implant stops at the channel left a pSD.b notch, so each row has its own tie. A TopMetal1 riser 1.16 um from the input capacitor's plate broke TM1.b, and the tap was moved out.

Core fault caught by LVS
   Once the core was simulated from its extraction, the schematic fault that returns each Cc to its own emitter no longer moved the nf row, and signoff reported the fault as not caught. It is now run in the core's configuration, where its LVS check catches it.

Unsynchronised reset release
   Yosys recodes the search state one-hot, so IDLE to SEARCH changes two flops. A release of ``rst_n`` that the two flops take on different edges would leave no state bit set, or two. The release now goes through two flops (asserted at once, released on the second edge), and the search takes 59 cycles instead of 57.

Top bench window past the end of the run
   With 59 cycles the calibration window (``done`` + 16 us to ``done`` + 20 us) reached past the end of the transient at 140 us. The tone now starts at 144 us.

Combined reset and restart branch refused
   yosys-slang rejects ``if (!run || restart)`` in an always block with an asynchronous reset, because the condition cannot be matched to the event list. Reset and restart keep two branches that assign one shared start constant.

Reset test always failing
   Icarus 13 returns 1 for ``$isunknown`` of a concatenation whatever its bits are. Each output is now tested alone.

Testbench edge count off by one
   Waiting on ``@(posedge clk)`` and then reading a counter that another block increments on the same edge gave a race. The testbench waits on the count itself.

Stand-in tools of the logic script tests saw no settings
   ``array unset env`` unlinks ``env`` from the process environment in Tcl. The tests set and restore single variables.

vref step cannot show the half unit
   ``vref`` drives both the V-to-I converter and the comparator, so the search only compares R_ref with R_s, and a step of ``vref`` from 0.394 to 0.406 V left the code at 12. The review run steps the temperature instead, which moves R(rppd)/R(rsil) by about 0.29 %/K and walks the code across its LSB.

Model block runs lost their operating point
   With the four amplifier copies of the block runs (fixture, admittance and two noise sources) in one deck, the operating point failed where the pair saturates, and two chokes with the port source made a loop of voltage-defined branches. Each copy now has its own deck and its own trim, and the chokes carry the balun's half-winding resistance of 1.13 ohm.

Second tone transient without an operating point
   After ``alter`` of the port amplitude, a second transient at ss_hot failed at its first time point, because the dummy devices of the core have every terminal on vss and leave inner nodes undefined. Both levels now run in one transient (the second source starts in phase after 32 periods), and the tone deck sets ``rshunt`` to 1e12 ohm.

Tone gain lost between two plots
   ``set small = "$&gain"`` after a transient gave a garbled string once the next transient had run. Each deck now writes its result to a file while the vector is in the current plot.

Correlated noise through an inner node
   In ngspice's noise analysis of the OpenVAF model, a ``ddt`` term on an inner node that carries a noise source had no effect, although the same term worked in AC. The correlated part of the shunt noise current now follows the voltage across the series noise branch, whose reactive term is taken correctly.

R_drop ten times too large could not be simulated
   With R_drop at 450 ohm the pair saturates deeply (output bias 0.08 V, gain -13 dB), and the tone transient of the block runs stopped at its first time point at every corner. The planted model fault draws R_drop five times too long instead. It moves the model's gain by up to 2.8 dB and its output bias by about 0.6 V, while IIP3 went up rather than down, so the fault is caught on the output bias by the mixer_bias row.

pd_cycle pulse described against the old search timing
   The deck said that its first ``pd`` pulse (31.5 to 37.5 us) comes after the MSB decision. With the reset synchroniser the MSB strobe runs from 31 to 33 us, so the pulse rises inside it and the MSB is decided on a dead bias. That is the harder case, because only a restart lands the right code, so the pulse was kept and the deck and the row's description were corrected.

Radar-mode bypass
-----------------

These notes come from ``signoff sim`` runs on the extracted core with the bypass leaf and the bias chain from their schematics, at the corners named.

Gain peak pulled below the band by the first bypass leaf
   With 40 um series switches, 1 pF blocking caps and 8 fF of estimated wiring at each collector, the load's peak fell from about 23 to 20.5 GHz and the gain at 29.5 GHz to 9.07 dB at tt and 6.4 dB at ss_hot. The off switch and the cap's plate add about 1 fF a micrometre of switch width at each collector. The series switches are now 4 um with 0.5 pF caps, and the load coils 0.355 nH instead of 0.42 nH, which gives 10.32 dB at ss_hot.

Thick-oxide header dropped up to 176 mV
   The first header (sg13_hv_pmos, 400 um, L 0.45 um) dropped about 100 mV at tt and 176 mV at ss_cold, which took the mixer input to 0.98 V at ss_cold, below the mixer_bias row. A thin-oxide PMOS of 350 um replaced it. Its gate sits at 0.23 vdda in LNA mode from a divider, so its gate-to-channel voltage stays at or below 1.27 V at 1.65 V, and it drops 11-29 mV over the corners.

Noise aim with the switch present missed (three attempts)
   The aim was at most 4.88 dB at ss_hot on the extracted core, 0.05 dB above the 4.83 dB before the switch. The best is 4.96 dB, which still meets the 5 dB row.

   - Switch width against coil: widths from 40 down to 4 um against coils of 0.30-0.42 nH. Wherever gain at ss_hot was at least 10 dB, NF stayed between 4.95 and 5.1 dB, because a smaller coil raises the share of R_L and of the coil's loss.
   - Termination switch, clamps and C_in: MT from 40 to 20 um, gate clamps from 4 to 40 um, a shorter rppd, and C_in of 9.4, 9.6 and 9.8 um sides. NF went from 5.37 to 4.96 dB, with the 24.25 GHz edge now setting it.
   - A shorter R_L in the core: 0.3 um gave 4.95 dB with 10.15 dB of gain, and 0.2 um 4.91 dB with 9.73 dB, so gain falls below its row first. The layout was left as it was.

Radar-mode S11 of -6.9 dB at ff_cold
   With a 10 um termination switch the termination was too high, and a longer rppd made it worse. MT is now 20 um with a short rppd (-8.24 dB at ff_cold).

Gate stress within 6 mV of its limit
   With the switch gates at 0.93 of vdd_logic, a 0 dBm tone gave 1.314 V at ff_cold and 1.317 V at ff_hot_high_wcs against 1.32 V. The 40 um clamps, off in radar mode, hold the gates near AC ground, so the gates do not ride on their channels and the channel swing adds to the DC drive. The gates now sit at 0.9 of vdd_logic (1.26 V at the fast corners). IIP3 fell by up to 0.7 dB for it, to 10.41 dBm at ss_hot.

   - A separate tap at 0.93 for the termination switch alone gave 0.3 dB more IIP3 but 1.30-1.32 V of stress, because its channel ends swing too.
   - A 30 um termination switch gave 1.2 dB more IIP3 but 5.00 dB of NF at ss_hot.
   - 10 um clamps on the series switches changed IIP3 by less than 0.1 dB.

Output step of 0.21 V at ss_cold
   A fixed divider holds ``vload`` in radar mode, while the LNA-mode level follows the core current through R_drop and the header. With the first header the levels spread from 0.73 to 0.88 of vdda, and the step reached 0.210 V at ss_cold and 0.128 V at ff_cold. The thin-oxide header brought the worst step to 0.063 V, but the crossing ss_cold_bcs (1.35 V, -40 C, bcs passives), where the calibrated current and the drop are largest, gave 0.0997 V. The hold ratio went from 0.885 to 0.87, which centres it between the LNA-mode levels at 1.35 and 1.65 V (0.080 V at ss_cold_bcs, 0.067 V at ff_hot_high_wcs) and keeps radar-mode VCE at 1.44 V.

Bypass bench read garbled levels
   The bench kept the LNA-mode output levels as strings (``set level = "$&vector"``) across the radar-mode transient, and at ff_cold the step came back from a garbled string, which voided the run. The levels are now held as the DC values of two idle sources, and ``bypass_tone`` keeps its first level's results in ngspice's const plot.

Lead resistance of the drawn core (design review M2)
   The estimated lead resistances (2.6 ohm emitter, 8.7 ohm base, 0.3 ohm collector a side) take the NF at ss_hot from 4.96 to 5.83 dB (``make leads``). The base buses carry most of it, because each is fed from the coupling capacitor at one end of its row. Lower resistance from wider or stacked metal also adds capacitance at the bases and emitters, and the capacitance-only NF at ss_hot has 0.04 dB of margin. Five layouts were tried (NF at ss_hot on the extracted core without leads, then with its own estimated leads, with the first bypass leaf, where the drawn core gave 5.46 and 6.22 dB):

   - Metal3 and Metal4 on the base buses over the rows and Metal5 on both emitter buses: 5.99 and 6.22 dB.
   - Base buses 0.9 and 1.0 um wide, a Metal4 feed from each coupling capacitor and a 1.6 um Metal5 strap on the riser between the rows: 5.52 and 5.91 dB. With the final leaf the capacitance-only NF at ss_hot became 5.003 dB, past the row, so the change was reverted.
   - The same with 1.4 and 1.7 um buses: 5.60 and 5.93 dB.
   - The second layout with Metal5 on the emitter buses: 5.66 and 5.97 dB.
   - The feed and the riser strap without wider buses, on the final leaf: 4.966 dB without leads, and the kit's DRC failed on the vias in the narrow track.

   None is kept. A centre feed of the base buses is the open fix. The typed estimates, ``make leads`` and their pending row were retired when the ``wired`` bench began to take the resistance from the GDS (below).

op_ratio at the crossings on the extracted core
   The bench reads the replica devices' emitter currents by name, which the extracted core renumbers, so every crossing run failed. ``make review`` and ``make crossings`` now run it on the core's schematic.

LNA-mode overload of the open switches
   In LNA mode each open series switch's drain follows its collector through the blocking cap, while the gate is clamped to vss. A scratch run at ff_cold from the ``bypass_tone`` deck with the trim and without ``bypass`` gave 0.65 V of gate-to-drain voltage at -10 dBm, 1.43 V at -3 dBm and 1.80 V at 0 dBm, and the drain went below -0.45 V from about -8 dBm. This is not fixed in the circuit. The datasheet states the level for the open switches, and radar mode is the mode for large signals.

Wire resistance from the GDS
----------------------------

These notes come from ``signoff sim`` runs of the ``wired`` bench on the extracted core as drawn, with the bias chain and the bypass leaf from their schematics. ``layout/wires.py`` takes the meshes from the same GDS.

Drawn core misses every wired row
   With the meshes of its six RF nets the drawn core gives nf_wired 7.20 dB at tt (typical values at 27 C), 11.90 dB at ss_hot and 10.94 dB at ff_hot_high_wcs (high values at 85 C) and 6.96 dB at ss_cold. Only ff_cold (low values at -40 C) meets it, at 4.26 dB. gain_wired falls to 3.71 dB and s11_wired rises to -5.56 dB at ss_hot. The lumped figures a side at typical values are 2.7 ohm emitter, 23.0 ohm base loop and 0.84 ohm collector, and 4.3, 50.3 and 2.0 ohm at the high values and 85 C, against a budget of 0.4, 0.7 and 0.3 ohm.

   The ports make most of the difference to the first estimate from the GDS, which had only the pins and the devices as ports. We ran the same tt bench three ways with typical values:

   - pins and devices only: 5.25 dB, gain 11.41 dB, S11 -7.97 dB (6.52 dB at ss_hot with typical values and no temperature coefficient, as that estimate found)
   - the coupling capacitor plates as ports as well: 5.64 dB, 11.02 dB, -7.52 dB
   - C_in's plates too: 7.20 dB, 9.72 dB, -6.47 dB

   Each Cc top plate reaches its emitter pin through 4.5 ohm, which raises the base loop from 18.5 to 23.0 ohm a side. C_in's top plate is 12.3 ohm from the ``rf_inp`` pin, 6.8 ohm of it in the 0.8 um Metal3 bus from the strap at the row end and 5.4 ohm in cuts (one TopVia1 among them). Its bottom plate is 5.8 ohm from the ``rf_inn`` pin, nearly all of it in the Metal4 bus. That 18 ohm in series with 139 fF (about 42 ohm at 27 GHz) makes C_in lossy, and it costs 1.6 dB at tt. The wire budget of the plan has no line for C_in's leads. Not fixed here: the core is to be redrawn as an RF layout, and the three rows stand in signoff/pending.

Wire extraction took 17 s
   The first full run of ``layout/wires.py`` took 17 s of wall time and 97 s of CPU, while the extraction itself takes under 1 s. numpy's BLAS started a thread on every core for matrices of a few hundred nodes, and those threads contended with the simulations running beside it. The script now asks for one BLAS thread and takes 1.5 s.

Wired bench slips on the way
   The first runs of the ``wired`` bench stopped twice. It refused the extracted line of the base resistor, whose head is on ``base_n``, although a bias resistor's head is the net's own node in the mesh. Then ngspice reported an unknown subcircuit, because the rewritten device lines had lost their model name. Both were mended before any figure was taken.

Noise margin with the wire budget
---------------------------------

These notes come from the noise, ac and sparam benches on the extracted core, rerun with the wire budget of the RF nets as fixed resistors in the extraction at every corner: 0.4 ohm from each emitter pin to its devices' emitters, 0.35 ohm from the emitter pin to its Cc plate and 0.35 ohm from the other plate to the bases, and 0.3 ohm from the collectors to R_L. The aim was a capacitance-only NF of at most 4.8 dB at ss_hot and at most 4.9 dB with the budget at every corner. Before the search the figures were 4.96 and 5.05 dB at ss_hot, with S11 -7.29 dB at ff_cold and a gain of 10.21 dB at ss_hot with the budget. The budget costs about 0.1 dB at ss_hot wherever the match sits. Its own resistors make about 1 % of the output noise, mostly in the base loop, and the rest is the match and gain that they move.

Current alone with the switch present
   With 12 % more core current the NF at ss_hot was 4.83 dB without the budget and 4.93 dB with it, and S11 at ff_cold rose to -6.93 dB. The current moves NF and S11 along the same trade as before the switch, so it cannot reach the aim by itself.

Balanced search at the balun's old coupling
   Current (0 to 12 % more), Lp (0.36-0.48 nH), Ls (0.15-0.17 nH), C_in (8.5-10.2 um sides), Cc (14.5-18 um sides), R_L (30-60 um wide) and the load coil (0.33-0.38 nH) were searched with k at 0.75. A lower Lp raises the impedance level at the emitters and lowers NF, but the balun's leakage then detunes the match at ff_cold. The best balanced point (6 % more current, Lp 0.40 nH, C_in 9 um, R_L 60 um wide) gave 4.72 and 4.82 dB with S11 -6.94 dB, and the nearest point that met S11 (Ls 0.15 nH) gave 4.84 and 4.95 dB with -7.07 dB.

Radar-mode IIP3 with the tighter balun
   At k = 0.8 the leakage is smaller, and S11 at ff_cold improved by about 1.7 dB at equal NF, which pays for the lower Lp. With Lp 0.36 nH, C_in 9 um, Cc 18 um, R_L 60 um wide, a 0.335 nH coil and 6 % more current, the LNA-mode rows met the aim with room (4.56 and 4.65 dB, S11 -7.86 dB, gain 10.98 dB). The radar path's gain rose 0.9 dB, because the lower primary steps the port's voltage down less, and bypass_iip3 fell to 9.94 dBm at ss_hot and 10.01 dBm at ff_cold. A 30 um termination switch brought it to 11.25 dBm at ss_hot, for 0.03 dB of NF and 1 dB of radar gain (-8.81 dB at ss_hot).

   The chosen point has 6 % more current (R_s 918 ohm, R_ref 17.1 kOhm, so the codes stay put), Lp 0.34 nH, Ls 0.155 nH, k 0.8, C_in 123 fF (9 um), Cc 545 fF (19 um), 0.35 nH coils and the 30 um termination switch. R_L stays at 40 um. A 60 um R_L gave 0.06 dB of NF for 0.3 dB of gain, but it widens the heads that serve as the collector buses. On the extracted core the point gives 4.56 dB at ss_hot without the budget and 4.66 dB with it (the worst corner), S11 -7.62 dB at ff_cold and a gain of 10.86 dB at ss_hot with the budget. S11 at ff_cold moves about 0.28 dB for each 0.01 of k (-7.06 dB at 0.78 and -6.52 dB at 0.76), so the balun must be drawn to a coupling of at least 0.78. At ss_hot and 24.3 GHz, where the NF is highest, the output noise splits into the port 35 %, collector shot noise 18 %, the balun's secondary 14 % and primary 4 %, base resistance 11 %, the load coils 7 %, R_L 5 %, emitter resistance 2 % and the mixer 1 %.

Core redrawn for the wire budget
--------------------------------

These notes come from ``signoff sim`` runs on the extracted core (noise and ac at ss_hot, sparam at ff_cold) and from the lumped leads of the GDS at the kit's high-resistance values at 85 C.

Own base-emitter capacitance of the first redraw
   The base via stacks sat right under the base strips, 0.25 um from the emitter bus on Metal2 to Metal4, and put 28 fF between each emitter and its own base (3.8 fF before). That adds to C_pi and lowers the boost, and the capacitance-only NF at ss_hot was 5.47 dB. The arrays now start 3 um below the emitter line behind a 2 um Metal1 neck, and the Cc plates 3 um below it, which leaves 9.2 fF. The rest is spread over every level of the bus, about 1 fF a device, so moving the stacks further gains little.

Capacitance-only NF after the redraw
   With the stacks moved, the NF at ss_hot was 5.07 dB, set at the 24.25 GHz edge. After C_in was retuned, each fF between a base and its own emitter cost about 0.002 dB, and each fF between the two bases about 0.0035 dB. The tiers of Cc pieces went from 0.8 to 3.5 um apart (base to base from 2.4 to 0.6 fF), the Cc pieces from 8.12 to 8.16 um (0.9 % more Cc), and the C_in pieces from 6.7 to 6.5 um. The NF at ss_hot is now 4.956 dB, the gain at ss_hot 10.88 dB and S11 at ff_cold -7.31 dB, against 4.957 dB, 10.32 dB and -7.29 dB for the earlier drawing. The gain gained most, because each collector now reaches its load on Metal1 alone (17 fF of wiring against 19 fF).

Emitter lead at 0.39 ohm
   The pin sits on TopMetal1, so the emitter current crosses four via levels of the bus on its way to the plates. With the bus as tall as the plates, the emitter lead was 0.385 ohm against 0.4 ohm. Metal3 to Metal5 now reach 1.6 um above the emitter line over the collector strips, which gives 0.300 ohm and adds 0.4 fF from each collector to its emitter.

TopMetal1 notch at the input pieces
   The cmim PCell insets its TopMetal1 by 0.39 um at 9.6 um, 0.28 um at 8.12 um and 0.075 um at 6.45 um. A link drawn 0.1 um inside the MIM left a notch against the strip beside it (TM1.b). The links cover the MIM's full height, and every strip keeps 1.7 um from a MIM of the other net, whatever the inset.

Via arrays on two grids
   RB1's via stack overlapped a base stack. Magic puts a via area that holds a 1.42 um square on a 0.48 um grid and a smaller one on a 0.41 um grid, so the two arrays met with cuts 0.15 um apart (V1.b to V4.b). RB1 joins the base stack on Metal1 alone.

pSD gap between the middle devices
   The extra space for the two middle strips left 0.30 um between the implants of the middle devices (pSD.b, 0.31 um). The middle devices are 0.65 um a side further out.

Redrawn core with the step-down balun
-------------------------------------

These notes come from ``signoff sim`` runs of the noise, ac, sparam and ``wired`` benches on the extracted core after the redrawn layout and the new match were brought together.

R_drop shorted to the substrate with larger pieces
   With the coupling pieces at 9.0 um or more, the rows grew outwards and the dummies' tie column ran over the vdda head of R_drop, so vdda, vload and vss became one net and the core could not be extracted. R_drop now stays 0.6 um left of the tie column, and the substrate ring clears it.

TopVia1 enclosure at the end of the emitter bus
   At 9.3 um pieces and more the kit's deck found TopVia1 cuts 0.1 um from the end of the TopMetal1 bus (TV1.d), because Magic centres its cut array in the painted area and the margin depends on the length. The array now starts 0.45 um inside the bus end.

Dummy strap beside the emitter strip
   The Metal1 strap that ties each end dummy to the substrate stood 0.2 um from the dummy's outer emitter strip, both lines wider than 0.3 um along 1.555 um, where M1.e asks 0.22 um. The kit's deck as ``signoff`` runs it reported no marker there (pipcal-lna, Use). The strap now stands 0.25 um off, and ``layout/spacing.py`` checks the wide-line rules of every metal below TopMetal1 in ``make layout``.

C_in's leads cost 0.2 dB
   When the redrawn core (405 fF of Cc, 129 fF of C_in) first met the new match, the capacitance-only NF at ss_hot was 4.77 dB and nf_wired 5.08 dB, although the lumped leads were within the budget. Reruns of that wired noise deck with parts of the meshes shorted showed where the 0.3 dB goes: the emitter meshes 0.26 dB, the base meshes 0.04 dB, the collectors none. Within the emitter meshes, moving C_in's plates onto the pins took 0.20 dB, the Cc top plates 0.08 dB and the device emitters 0.03 dB. Each C_in piece sits at a row end, 0.86 and 0.92 ohm from the two pins at the high values and 27 C, and C_in carries the circulating current of the input match, so its series resistance counts like the balun's own loss. The plan's budget has no line for these leads. With 545 fF of Cc the figures became 4.57 and 4.88 dB, the same 0.3 dB apart.

   - TopMetal2 laid over the emitter buses and the outer strips, with TopVia2 arrays, was meant to halve them. It raised the lumped emitter lead from 0.30 to 0.40 ohm, the base loop from 0.72 to 0.82 ohm and nf_wired to 4.96 dB, and the capacitance-only NF rose by 0.04 dB, so it was taken out.

   - A 5 um outer strip in place of 3 um changed nf_wired at ss_hot by less than 0.001 dB. Each piece is 0.92 and 1.00 ohm from its pins at the high values and 27 C with the 3 um strip, and most of that lies along the emitter bus from the pin at the middle of the row to its end, not in the strip. The strip stays at 3 um.

   C_in at the pins, between the two rows, is the open fix. The aims are met without it.

Base loop 2 % over its budget
   The base loop is 0.716 ohm a side at the high values and 85 C against 0.7 ohm. The pieces grew from 8.16 to 9.47 um for 545 fF, which lengthens the strips to the far tier by about 1.3 um. The NF at the binding corner is 4.88 dB with it, so the 0.016 ohm (about 0.001 dB) was left.

LNA-mode IIP3 with the mixer load
---------------------------------

These notes come from ``signoff sim`` runs of the ``lna_tone``, ``model``, ``ac``, ``noise`` and ``sparam`` benches on the extracted core (capacitance only), on 2026-12-23.

IIP3 read where the mixer's pair switches
   The model row gave +1.91 dBm at tt and +1.28 dBm at worst, from two tones of -20 dBm each and a cubic term fitted to the gain change between -40 and -15 dBm. At those levels the mixer's input pair already switches, and its products rise by about 0.5 dB per dB, so the intercept came out about 20 dB high. A two-tone transient on the transistors, with the mixer load and the calibrated code, gives -18.55 dBm at ff_cold at -45 dBm a tone, where the products rise by 2.76 dB per dB up to -40 dBm. Both the ``lna_tone`` row and the model now read the intercept at -45 dBm and give no figure when the slope between -45 and -40 dBm leaves 3 +- 0.3, and the model's cubic term is fitted to the transistors' products at -45 dBm. The model then agrees with the transistors within 0.25 dB of products at every corner. The row misses at four corners of five.

   The products come from the mixer's undegenerated input pair, not from the amplifier. With the pair's tail at 1 nA the products at ff_cold and -45 dBm lie 100 dB under the tones instead of 53 dB, near the transient's resolution, and 0.6 V more on the pair's collectors moves IIP3 by 0.07 dB, so the base-collector junction plays no part. The pair's base charge follows its collector current, and its nonlinear part flows into the load's resonant impedance. ff_cold, with the highest gain and the smallest thermal voltage, is the worst corner.

   - Attempt 1, a lower load Q. R_L went from 5 to 7.5 ohm. IIP3 at ff_cold rose from -18.55 to -17.61 dBm while the band gain at ss_hot fell from 11.49 to 11.20 dB, 1.5 dB of IIP3 for each dB of gain. The gain row's margin at ss_hot (1.24 dB with the wires) buys under 2 dB.

   - Attempt 2, feedback that grows with gm. A 20 fF cap_cmim from each collector to its own base turns the collector swing into a collector current, so the load is damped by about gm times the capacitive ratio. IIP3 became -11.39 dBm at ff_cold, -6.09 dBm at tt and -2.16 dBm at ss_hot, with NF and S11 held (4.65 dB at ss_hot, -8.04 dB at ff_cold). The band gain at ss_hot fell to 8.01 dB, because the damping grew only 1.9 times from ss_hot to ff_cold while gm grew 2.8 times.

   - Attempt 3, the feedback with a higher-Q tank. R_L at 80 um width (half the resistance) with 12 or 20 fF of feedback and 0.35 or 0.32 nH coils gave at best -10.57 dBm at ff_cold with 7.52 dB of band gain at ss_hot, and -13.06 dBm with 8.63 dB. The wider resistor's capacitance took back what its lower resistance gave.

   - A fourth run moved the balun primary to 0.25 and 0.45 nH. IIP3 at ff_cold moved by 0.4 dB either way, while S11 at ff_cold went to -6.11 dB or NF at ss_hot to 4.91 dB.

   Over these runs IIP3 at ff_cold plus 1.5 times the 27 GHz gain at ff_cold stays near 12.3 dBm, and the feedback raises that by at most 2 dB. At ss_hot the band's lowest gain lies 3.15 dB under its 27 GHz gain with the wires. Meeting -10 dBm at ff_cold and 10 dB at ss_hot together therefore needs the 27 GHz gain of ff_cold within about 1.8 dB of that of ss_hot, where it is 6.2 dB above. That spread follows gm (2.8 times from ss_hot to ff_cold), which the rsil calibration law and the thermal voltage set, and the step-down balun drives the emitters as a voltage, so the transfer follows gm too. Degeneration in the mixer's input pair, or a buffer between the load and the mixer, would remove the cause, and neither belongs to the amplifier as the specification describes it. The landed circuit is left as it was. The rows iip3 and iip3_transistor stay on the pending list with their figures, -18.53 and -18.55 dBm at ff_cold.
