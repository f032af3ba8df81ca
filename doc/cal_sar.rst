Calibration search logic
========================

``cal_sar`` trims the 5-bit bias DAC once after reset by successive approximation. It starts at code 10000, lets the DAC settle for ten periods of the 0.5 MHz clock, raises ``strobe`` for one period and takes ``cmp`` at the edge that ends the strobe. A high ``cmp`` clears the bit under trial. After the LSB it passes through FINISH to HOLD, where ``done`` switches in the half unit of the DAC and the code is held until the next reset.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - use
   * - ``clk``
     - in
     - 0.5 MHz clock
   * - ``rst_n``
     - in
     - reset, asserted low at once and released through two flops
   * - ``pd``
     - in
     - power-down, restarts a search that has not finished
   * - ``cmp``
     - in
     - comparator latch, high when vsense > vref
   * - ``code[4:0]``
     - out
     - DAC code
   * - ``done``
     - out
     - search finished, enables the half unit (``half``)
   * - ``strobe``
     - out
     - clocks the comparator

.. list-table:: Registers
   :header-rows: 1

   * - register
     - bits
     - use
   * - ``reset_sync``
     - 2
     - reset synchroniser, its second flop (``run``) resets all others
   * - ``state``
     - 2 (4 after synthesis)
     - IDLE, SEARCH, FINISH, HOLD
   * - ``code``
     - 5
     - trial and held code
   * - ``bit_index``
     - 3
     - bit under trial
   * - ``count``
     - 4
     - settle count of the bit
   * - ``strobe``, ``done``
     - 1 each
     - outputs
   * - ``pd_seen``
     - 1
     - set at once by ``pd``, cleared by the clock
   * - ``pd_sync``
     - 2
     - synchroniser of ``pd_seen``

Sequence
--------

Edges are counted from the reset release.

.. list-table::
   :header-rows: 1

   * - edge
     - event
   * - 1, 2
     - ``reset_sync`` fills and ``run`` rises
   * - 3
     - IDLE to SEARCH
   * - 13, 24, 35, 46, 57
     - ``strobe`` rises for bits 4 to 0
   * - 14, 25, 36, 47, 58
     - ``cmp`` is taken, the next bit is set, and edge 58 enters FINISH
   * - 59
     - HOLD, ``done`` rises

The search takes 59 cycles against the specification's 64. The two synchroniser edges were added because Yosys recodes ``state`` one-hot, so a raw release that reached the IDLE and SEARCH flops on different edges could leave no state bit set, or two (design review L1).

Power-down
----------

``pd`` zeroes the bias at once. ``pd_seen`` is set asynchronously, so a pulse between two clock edges is kept, and two flops bring it to the clock. A ``pd`` that rises before the edge that enters FINISH restarts the search from IDLE when it falls. FINISH also reads the first synchroniser flop, so a ``pd`` during the LSB strobe still restarts without an extra cycle. A ``pd`` that rises in FINISH or later leaves the held code alone. A pulse that ends before ``run`` rises is cleared and dropped, because the MSB still gets its ten settle periods after it.

Testbench
---------

``benches/cal_sar_tb.sv`` drives ``cal_sar`` with a model of the analog side. The DAC gives 24 + code units of I_u during the search and 24.5 + code once ``done`` is high. The comparator decides when ``strobe`` rises whether that current exceeds a threshold T (strictly), and its latch shows the decision on ``cmp`` some delay later and holds it until the next strobe. The logic takes ``cmp`` a whole period after the strobe rises, so every run uses 30 ns and the threshold sweep is repeated with 1900 ns. ``cmp`` is unknown from power-up until the first decision. The expected code is the largest with 24 + code <= T, with 0 below the range and 31 above it.

Every run checks that ``done`` rises once and never falls without a reset, that the code does not move while ``done`` is high, that every strobe lasts one period, that the last five strobes carry the trial codes of T at 11-edge spacing with ``done`` two edges after the last, and the held code. Inside the range the held current must lie within half a unit of T. At every falling clock edge from the first reset on, an unknown ``code``, ``done`` or ``strobe`` counts as an unknown output.

.. list-table:: Cases
   :header-rows: 1

   * - case
     - runs
     - checked as well
   * - T from 23 to 56 units in half units, cmp after 30 ns and after 1900 ns
     - 134
     - ``done`` at edge 59, first strobe at edge 13
   * - ``pd`` after ``done``, 12 pulses of 1 ns to 3 periods, some on an edge, at T of 23, 34, 39.5 and 56
     - 4
     - no strobe, code kept
   * - ``pd`` from edge 2 to 57 at four phases, pulses of 1 ns to 1699 ns between two edges and of 3 and 20 periods, at T of 36.5 and 47
     - 400
     - restart after the fall, ``done`` 57 to 64 edges after it
   * - ``pd`` between the first two edges, and ``pd`` across the reset release
     - 4
     - dropped, and restart after the fall
   * - ``pd`` rising in 25 ns steps from edge 56 to edge 60, for 1 ns to 8 periods, at T of 45.5 and 44 (LSB kept and cleared)
     - 3210
     - restart if it rose before edge 58, normal hold if after, either on the edge itself
   * - reset after edges 5 to 70, released from 100 ns before to 100 ns after an edge, and 100 ns reset pulses, at T of 41.5 and 30
     - 128
     - outputs reset at once, search from 10000, ``done`` at edge 59 (58 allowed for a release on the edge)

``benches/logic.tcl`` compiles the testbench with the RTL, runs it in vvp and prints ``failures`` and ``unknown_outputs`` from the single report line. A failed compile or run, a missing, repeated or garbled report line, or a testbench that made no check stops it with an error.

.. list-table:: Results
   :header-rows: 1

   * - run
     - checks
     - failures
     - unknown outputs
   * - ``signoff sim signoff/pipcal_lna.toml logic --corner tt`` (RTL)
     - 136 846
     - 0
     - 0
   * - the same testbench on the flow's final netlist with the kit's functional cell models, specify blocks off (scratch run, not committed)
     - 136 846
     - 0
     - 0

The whole bench takes about 3 s. A reset release that reaches the flops on different edges cannot be shown in RTL and was not simulated. The planted fault ``done_early`` raises ``done`` with the LSB decision, and a run of the bench on a patched copy gave 17 532 failures.

Flow
----

``flow/flow.tcl`` runs the stock OpenROAD-flow-scripts of the PDK (platform ihp-sg13g2, sg13g2_stdcell) on ``rtl/cal_sar.sv`` in an empty folder, reads the routed design's metrics and the slack that the final report step writes for each corner, and prints the worst of the two corners. ``make flow`` runs it in build/flow. The settings that differ from the platform's defaults:

.. list-table::
   :header-rows: 1

   * - setting
     - value
     - reason
   * - ``SYNTH_HDL_FRONTEND``
     - slang
     - SystemVerilog source
   * - ``CORNERS``
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
     - the flow repairs both
   * - SDC derate
     - 0.95 early, 1.05 late
     - the specification's 5 %
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     -
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - Liberty's fanout limit of 8
   * - tracks on Metal1 to Metal5
     - 0.48 um in x, 0.42 um in y
     - the platform's tracks miss the cell grid
   * - global routing layer adjustment
     - 0.3
     -
   * - ``FILL_CELLS``
     - fill_1 and fill_2
     - no decap cells
   * - ``GPL_TIMING_DRIVEN``, ``GPL_ROUTABILITY_DRIVEN``
     - 0
     - a 2 us period needs neither
   * - ``CORE_UTILIZATION``
     - 30 %
     -

``cmp`` and the outputs get a fifth of the period as input and output delay. ``rst_n`` and ``pd`` are false paths, since each enters through its own two-flop synchroniser, so the flow times the synchronised release by recovery and removal checks.

.. list-table:: Flow results (``signoff sim signoff/pipcal_lna.toml flow --corner tt``, 1 min 19 s)
   :header-rows: 1

   * - figure
     - slow
     - fast
   * - setup slack (ns)
     - 1599.05
     - 1599.56
   * - hold slack (ns)
     - 0.381
     - 0.097
   * - route violations
     - 0
     -

The routed block holds 135 cells (23 flops, 2210 um2) on a 114.6 um square die. The flow's own DRC and LVS of the GDS were not run. The picture below is drawn from the routed GDS by ``make flow_picture``.

.. image:: cal_sar_routed.png
