Design review
=============

The plan was reviewed before any design work, and again for the cases of a second reading. Each
finding below held for the plan. The table gives the failing case, its severity, the fix that the
design carries, and the test or run of this project that covers it. "Pending" marks a test that is
not built yet, and every such test has a line in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The comparator's two pairs sat at different common modes (ramp at VDD/3, threshold at a
       fraction of vref). At ss, 1.62 V, -20 C the 60 mV difference moved the trip point and the
       code landed 1 to 5 steps high (79 to 92 kHz).
     - blocker
     - vcm is vref/2 at every supply. The replica is precharged to the threshold in reset, and a
       StrongARM with one pair judges the sign of outp - outn at vcm.
     - row ``cutoff`` at slow_cold and fast_hot (bench ``cal``); the recorded crossings in
       ``doc/crossings.md`` (``make crossings``, extracted op-amp), where calibration at tt with
       1.62 V and 1.98 V gave code 13 (100.88 and 100.94 kHz) and the ss and ff cases at 1.62 V
       gave 99.21 to 100.09 kHz
   * - F2
     - Offsets were under-counted: with the integrator shorted in reset the op-amp offset entered
       twice, and with the comparator the random error reached 6.5 % (RSS) against 6 %.
     - blocker
     - The precharge stores the op-amp offset with the threshold, so it enters once. The ramp is
       twice the threshold. The comparator pair is sized for 0.9 mV.
     - row ``cutoff_mismatch`` (16 samples of ``cal`` at tt) and the project rows
       ``cutoff_mismatch_slow_cold`` and ``cutoff_mismatch_fast_hot`` (16 samples each); stretch
       row ``model_mc`` (bench ``model_mc``: the calibration on the model over 500 draws with
       comparator and replica op-amp offsets drawn from sigmas fitted to the kit's mismatch, 0.53
       and 1.46 mV at tt)
   * - F3
     - The edge that strobed the comparator also started the next reset, which collapsed the ramp
       while the StrongARM was still deciding: codes biased low, cutoff 1 to 2.5 % high.
     - major
     - The strobe is the rising edge that ends the ramp. The decision, the next trial code and the
       reset follow on the falling edge.
     - row ``logic_bench`` (bench ``logic``, ``tests/rtl/cal_bench.sv``), which counts a failure
       whenever rep_rst rises on a strobe edge or off a falling clock edge; the planted fault
       ``reset_on_strobe_edge`` fails it; rows ``freeze`` and ``cutoff``
   * - F4
     - With a nominal code of 10 the rounding error reached 2.8 % at the corners, over the 2.5 %
       share of the budget.
     - major
     - Nominal code 13 (29 units); the replica holds 15.5 + D units, so the search rounds to the
       nearest code.
     - rows ``cutoff``; the recorded crossings in ``doc/crossings.md`` (``make crossings``,
       extracted op-amp), where calibration used codes 4 to 27 and every cutoff, mismatch samples
       included, lay between 97.11 and 102.12 kHz; stretch row ``model_mc`` (bench ``model_mc``,
       codes 4 to 27 over 500 draws of R and C within 20 %)
   * - F5
     - The second biquad had a second stable state with its outputs at a rail and its input pair
       cut off, held by a common-mode amplifier that could only remove current.
     - major
     - The common-mode amplifier can raise and lower the output common mode. Start-up is judged
       as \|CM - vcm\| < 10 mV.
     - row ``startup`` (bench ``startup``, outputs held at either rail and a slow ramp); the
       common-mode check in the ``ac``, ``noise``, ``thd`` and ``im3`` benches
   * - F6
     - CI time: 19 whole-circuit runs at 3 CPU-minutes each, and a switch for every MIM cell,
       would not fit the 30-minute aim on two cores.
     - major
     - One switch a branch, each branch one MIM instance of n cells; the cal transient is 170 us.
     - CPU time of each bench in the README
   * - F7
     - Resistor noise was budgeted at 30 uVrms, but the plan's values gave 72 to 78 uVrms.
     - minor
     - C2 near 1.5 pF; resistors 65 uVrms and op-amps 60 uVrms at most.
     - row ``noise`` (bench ``noise``)
   * - R1
     - A reset of 2 us after a finished calibration lets the first ramp be judged while the
       replica's op-amp and ramp string are still waking; a wrong first decision freezes code 16
       (90.6 kHz) with done high.
     - major
     - rst_n must stay low at least 20 us after supply, vref and ibias are valid, and at every
       recalibration; the logic holds cal_en high throughout reset.
     - project row ``recalibration`` (bench ``recal``: a second calibration from cal_en low with a
       20 us reset); a run of ``recal`` with a 2 us reset (``--at reset_width=2u``) found the
       first code again at tt (13) and slow_cold (7), so the rule keeps margin in this design
   * - R2
     - The replica's op-amp is an integrator in the ramp but a buffer behind its reset switch in
       reset, where the margin drops to about 50 degrees; a bench with rst low hides it.
     - major
     - The stability bench probes the replica in both states at codes 0 and 31 and reports the lower
       margin.
     - rows ``pm_rep_dm`` and ``pm_rep_cm`` (bench ``stab``); the reset state gives the
       lower differential margin in five of the six corner and code cases (65.5 degrees at
       fast_hot, code 0, against 76.4 in the ramp)

Later work
----------

The plan for the layout, the model and the logic's bench and flow was reviewed in the same way
before that work began.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - model_mc in one ngspice session: after one calibration through d_cosim a second ``tran``
       found the Icarus run finished and hung until the time-out, and an ``op`` after the
       ``tran`` read every code bit as 0, so an ac run would have measured the cutoff at code 0.
     - major
     - Each draw's calibration is a short ngspice process of its own, and its cutoff comes from an
       ac run of the model at the code found, in a deck without d_cosim.
     - stretch row ``model_mc`` (bench ``model_mc``, ``model/sim.py``), which stops when a
       calibration does not reach done or a code bit sits between the logic levels; its CPU time
       is in the README
   * - L2
     - The logic bench's first rule kept a trial when code + 0.5 < D*, one step off the
       calibration's own rule (15.5 + D < 16 + D*, that is D < D* + 0.5). Correct logic gave 12
       for D* = 13.3 and 13 for D* = 13.7, so it would have failed from 0.5 to 31.5, and logic
       changed to suit it would have moved every cutoff by 3.4 %.
     - major
     - The bench's comparator keeps a trial when 15.5 + code < 16 + D* plus its offset.
     - row ``logic_bench`` (``tests/rtl/cal_bench.sv``): the cases D* = 13.3 (code 13) and
       D* = 13.7 (code 14), and a sweep of D* from -1.47 to 32.53 in steps of 1/16 LSB with
       comparator offsets of either sign
   * - L3
     - With the op-amp drawn as opamp_core and opamp_sense, command benches that still list the
       parent ``opamp`` get the schematic halves in their netlist, so attenuation, noise and IM3
       would be judged on the schematic while their rows name the extraction. A file holding the
       parent and its halves brings the schematic back too, since ngspice keeps the first
       definition it reads.
     - major
     - The parent ``opamp`` stands alone in ``cells/opamp.spice``. The filter benches list
       ``opamp_core`` and ``opamp_sense`` and include the parent after the netlist that signoff
       writes, and each refuses to measure when that netlist holds either half's schematic.
     - the guard in ``benches/filter_bench.py`` (``sundew/netlist.py``, tests in
       ``tests/test_netlist.py``); a run of ``ac`` at tt with ``--schematic`` stopped with "the
       netlist holds the schematic of opamp_core, not its extraction"; rows ``attenuation_1m``,
       ``noise`` and ``im3`` on the extraction

Design mistakes that passed every row
-------------------------------------

Design mistakes were tried on copies of the project, each a change that a designer could make, and
the benches that could see them were run. Those below passed every row of the signed-off design,
so rows were added that catch them. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Calibration one code off the filter's nearest code (for example the replica's time constant
       a few percent short): code 14 at tt, 97.6 kHz, every row met. The filter benches search
       their own nearest code, so they cannot see it, while the specification's filter rows are
       taken at calibration's code.
     - major
     - Bench ``nearest`` calibrates the whole circuit through d_cosim and then runs the filter
       benches' own search, so the filter rows stand at calibration's code only while the two
       agree. Since that compares integers at the nominal die, which at tt holds by 0.15 code of
       the replica's, the calibration residual on the transistors (the replica's decision point
       less half a code less the filter's continuous code at 100 kHz) has a row of its own, as
       the model's has.
     - project rows ``nearest_code`` and ``calibration_residual_transistors`` (bench
       ``nearest``, three corners, the residual within -0.5 to +0.5 LSB: +0.070, +0.050 and
       +0.097 LSB at tt, slow_cold and fast_hot in the CI run on 4608870) and
       ``calibration_residual`` (bench ``model_agree``); the planted fault
       ``replica_segment_short`` (92 replica segments a side in place of 93) fails
       ``nearest_code`` with code 14 against 13 at tt
   * - M2
     - One branch's switch tied off on one side of one bank: the cutoff moves about 1 % at every
       code that uses the branch and not at the others, every row met.
     - major
     - Bench ``ac`` takes its 32-code sweep on a grid of 200 points a decade and gives the worst
       step of 1/fc between adjacent codes against one unit of the word. A branch missing from a
       c1 bank moves that step by only 0.02 to 0.04 LSB, since a larger c1 lowers f0 and raises
       Q and the two nearly cancel at -3 dB, so the same sweep also gives the worst step of
       \|H(1 MHz)\|^(-1/4), in which every capacitor of both biquads sets the gain.
     - project rows ``code_steps`` and ``stopband_code_steps`` (bench ``ac``, three corners, at
       most 0.05 LSB each, limits derived in the design notes); the planted fault
       ``c2_switch_tied_off`` (d0 of the outp side c2 bank of the second biquad tied to vss)
       fails ``code_steps`` with 0.246 LSB at the three corners, and the planted fault
       ``c1_switch_tied_off`` (d0 of the c1 bank of the first biquad, capbank7, tied to vss)
       fails ``stopband_code_steps`` with 0.259, 0.262 and 0.255 LSB at tt, slow_cold and
       fast_hot, in the CI run on 4608870

The signed-off design was reviewed again before its banks and comparator were drawn, together
with the plan for the stages that follow. The findings below are those that this stage covers.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A code step under signal dumped the stored charge of the branch that closes: open C1
       bottom plates floated near 30 mV and open C2 plates sat at vdd, so a closing branch
       carried 0.57 to 1.2 V onto a signal node (13 to 14 put 116 mV on the output at tt, 15 to
       16 about 0.9 V).
     - major
     - Every branch has a second switch of its own size, driven by the bit's complement, that
       holds the open bottom plate: at the hold node in the C2 banks, shorted to the branch's top
       plate in the C1 banks. Each bit and its complement come from a non-overlapping generator
       in the drivers, so that a branch's two switches never conduct together.
     - project row ``switch_overlap`` (bench ``code_edges``: a step 15 to 16 and back through the
       drivers into every bank, three corners: the gate voltage both switches share stays 0.48,
       0.55 and 0.43 V under the channel at tt, slow_cold and fast_hot in the CI run on 30a3a67,
       0.46 to 0.55 V at the crossings); the rows on the code steps at -3 dB and in the
       stopband (bench ``ac``); bench ``code_step`` (below, B1 under signal).
   * - B1, corrected
     - Held at vcm, an open C1 branch loads one inner node alone and keeps about a quarter of its
       value: tuning range 2.43 against 2.89 times, stopband step 1.37 LSB at tt.
     - major
     - The C1 banks short their open plates to their own top plate.
     - rows ``code_steps`` and ``stopband_code_steps`` (bench ``ac``, three corners); the tuning
       range in the datasheet
   * - R2
     - Open C2 plates held at refdiv's vcm (about 750 kOhm) couple every output's common mode into
       vcm; at start-up vcm came within 10 mV of its final value 17.4 and 13.3 us after the supply
       reached 90 %, and bench startup, which judged the outputs against vcm, passed.
     - major
     - The hold node has its own follower (cells/holdbuf.spice, 6 uA, 1 pF on its output), whose
       input is vcm's gate only.
     - project row ``pm_hold`` (bench ``stab``, codes 0 and 31, three corners: 89.9 to 91.6
       degrees in the CI run on a932b72); row ``startup``, whose bench now judges vcm and the hold
       node against their own final values as well: with the outputs released from a rail vcm
       is within 10 mV of its final value 6.4, 8.1 and 5.0 us after the supply reaches 90 % (design
       notes, "Hold node apart from vcm")
   * - R3
     - Bench nearest's residual is fitted from the replica's ramp and leaves the comparator's
       offset out; a +7 mV systematic trip offset of a drawn comparator would move a die one code
       with every row met.
     - major
     - The comparator is drawn with a common-centroid pair and its extraction's trip point has a
       row, its limit derived from the residual's budget in the design notes.
     - row ``trip_point`` of ``signoff/comparator.toml`` (bench ``comparator`` on the extraction,
       three corners, within -1.0 to +1.0 mV: +0.013, +0.009 and +0.011 mV in the CI run on
       a932b72), with its sigma over 16 samples printed beside it (stretch row
       ``trip_point_sigma``, 0.80 mV)
   * - R5
     - The planted fault comparator_inputs_crossed patched cells/comparator.spice, which no bench
       reads once the comparator's extraction is simulated.
     - minor
     - The fault is planted in layout/comparator.py; the circuit faults stay on cells that remain
       schematics (the biquads and the replica).
     - the fault of ``signoff/comparator.toml``, caught by LVS; faults ``c2_bits_crossed``
       (row ``model_agree``), ``replica_segment_short``, ``c2_switch_tied_off`` and
       ``c1_switch_tied_off`` of ``signoff/sundew.toml`` on the biquads and the replica
   * - D2
     - The banks' comment said an open switch never conducts because the inner nodes swing by
       under 20 mV; the open plates floated near 30 mV and reached -5 mV at fast_hot.
     - minor
     - With every open plate held, each bottom plate sits on a virtual ground, an inner node or
       the hold node; the comments and the design note say what was measured.
     - bench ``thd`` prints the range of those nodes, and ``make thd-sweep`` records it at every
       level up to the largest (``doc/thd_sweep.csv``, on a3d0089): 0.591 to 0.607 V at the
       specification's 0.6 Vpp and 0.504 to 0.699 V at 18 dB over it, with the outputs clipping
   * - D3
     - The response peaked against the ideal Butterworth at the measured cutoff, 0.29 to 0.37 dB
       near 72 kHz at the three corners, from the op-amp's finite bandwidth and the passive
       parasitics.
     - minor
     - The biquads' resistor lengths predistort each biquad's q and f0.
     - project row ``passband_deviation`` (bench ``ac``, figure ``bw_dev_db``, at most 0.1 dB,
       three corners: 0.018, 0.022 and 0.045 dB in the CI run on 30a3a67); 0.084 dB at worst at
       the crossings in ``doc/crossings.md``
   * - D4
     - The comparator has a continuous tail and was called a StrongARM; the area estimate counted
       refdiv's two 25 by 25 um capacitors as unit cells.
     - minor
     - A tail clocked at its gate was tried and calibrated two codes off in the whole circuit
       (design notes), so the comparator keeps its continuous tail and is named a latched
       comparator with a continuous tail; drawn cells' areas come from signoff, and MIM
       capacitors outside them count at their own size.
     - README and datasheet; the datasheet's area table

The modes followed: the code held over temperature, tracking and manual mode, and separate code
buses for the filter and the replica. The findings below are those that this stage covers.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The code is held after calibration while res_high_po drifts about +514 ppm/K and
       cap_mim_m3_1 not at all, so a part calibrated at one end of the temperature range and moved
       to the other leaves 94 to 106 kHz.
     - major (product)
     - Bench ``drift``, a recalibration rule in the datasheet, and a tracking mode that repeats the
       search in the background on a code bus of the replica's own.
     - project row ``held_code_drift`` (bench ``drift``, three corners): 0.0567 %/K at tt, slow_cold and fast_hot in the CI run on 30a3a67, and 93.48 kHz at 85 C
       for the code calibrated at -20 C at fast_hot; the datasheet's
       rule (recalibrate after 50 K) assumes at most 0.0616 %/K; rows ``track_code_change`` and
       ``track_thd`` (bench ``track``)
   * - B1, under signal
     - A code step under signal: with every open plate held, the step from the calibrated code
       kicked the inner nodes through the c1 banks' gate lines (d0 beside sw, 17.4 fF), and at the
       carry from 15 to 16 the c1 branches that close arrive without charge and take half of the
       inner nodes' swing.
     - major
     - The c1 banks' gate lines in d and n pairs behind a vss line. The carry is not fixed: a
       thermometer code in the c1 banks met the row on schematic banks but made the whole circuit
       several times slower, past the CI budget (design notes, "Code step under a tone: attempts at
       the carry").
     - project row ``code_step`` (bench ``code_step``, three corners, at most 8.14 mV): the step from the calibrated code reads 5.71, 7.16 and 4.43 mV, the carry up to
       29.26, 36.21 and 22.95 mV at tt, slow_cold and fast_hot in the CI run on 30a3a67, and 20.8 to
       40.5 mV at the crossings; the
       row stands unmet in ``signoff/pending``
   * - B2
     - Tracking without hysteresis toggles on a die near a rounding boundary: successive searches
       give 13, 14, 13 and each toggle steps the cutoff by 3.5 %.
     - major
     - A move needs four background searches in a row on the same side of the held code, and waits
       while pin hold is high.
     - row ``logic_bench`` (``tests/rtl/cal_bench.sv``: D* held at 13.5 with a random comparator
       offset each trial, 20 moves in 400 searches against a bound of 26, where a move at every
       differing search would give about 200); row ``track_code_change`` (bench ``track``): code change 0 and the background search's result
       equal to the first's at the three corners, THD -79.0, -74.5 and -79.4 dB over the tone
       period that holds it in the CI run on 30a3a67, -66.2 dB at worst at the crossings
   * - B4
     - A part released from reset with manual high never searches, and when manual falls the filter
       keeps code_in with done saying nothing.
     - major
     - Manual falling wakes the replica for 20 cycles and runs a first search, whose code is
       applied at once with done.
     - row ``logic_bench``: manual to one-shot and to tracking with code_in 3 and D* 27.2 give code
       27 with done; the reset test resets a copy with manual and track high
   * - R4
     - One code step moves the 20 kHz output by about 1.84 %, more than a 1 % settling band, so a
       step judged against the tone before it never settles.
     - minor
     - Deviation and settling against the steady response at the new code, from a run that holds
       that code with the same tone and phase.
     - bench ``code_step`` and its measurement in ``sundew/measure.py``, with a test on a
       synthetic step of 1.84 % and -1.05 degrees (``tests/test_code_step.py``); the code's own
       move at the calibrated code is printed by the bench (5.75 mV at tt)
   * - D7
     - The op-amp's noise was set by its smallest devices: at tt its first-stage NMOS loads
       (w = 1, l = 3) gave 33 % of the output noise power, mostly flicker, and the large PMOS
       pair 3 %.
     - minor
     - Loads long and narrow (w = 1.5, l = 20, W/L 0.15 a side) on a fixed bias; small devices
       beside them take the common-mode correction (design notes, "Op-amp noise and the
       common-mode loop").
     - bench ``noise``, which prints each block's share of the output noise power from
       ngspice's per-device noise (``sundew/measure.py``, tests in ``tests/test_measure.py``);
       project rows ``noise_held`` (80 uVrms at the three corners) and ``noise_opamp_share``
       (20 % at tt); see the datasheet's noise section for the figures of the final CI run
   * - R1 (noise)
     - D7's fix with larger loads on the common-mode amplifier's diode node put 681 um2 of gate
       into every common-mode loop: margins of 4 to 12 degrees at fast_hot, code 0.
     - major
     - The loads' gates are a fixed bias out of the common-mode loop; cm_feedback carries 48 um2.
       A release on the sense node keeps outputs from sticking at vdd with the fixed loads.
     - rows ``pm_bq1_cm``, ``pm_bq2_cm`` and ``pm_rep_cm`` with the differential ones (bench
       ``stab``, codes 0 and 31, three corners, in the same run as the noise rows); the seven
       crossings (``make crossings`` on 1890dab), lowest margin 59.9 degrees; row ``startup``
       (outputs held at either rail)
   * - D8
     - Both biquads named their nested resistor segments pair and pair3; a netlist gathered into
       one list gave biquad2 biquad1's lengths.
     - minor
     - Each biquad's segments carry names of their own.
     - ``tests/test_cell_names.py``
