Design review
=============

Before any design work the plan went to reviewers who had no part in it and who had only the specification and the plan. DR1 to DR9 are failures they showed by working concrete cases through it, each with the fix that the plan took and the run that covers it now. DR10 to DR12 come from a second reading of the fixed plan. DR13 to DR17 come from a reading of the first converter as built, and DR18 to DR22 are the repairs made with them. DR23 to DR27 come from a review of the resized loop and the fitted decimator by a reviewer who had no part in them. Where a case is still open, it also stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - DR1
     - The decision drove the bottom plates directly, so part of a plate step landed while C1 to C3 were still joined at the handoff (about 1 mV of code error for 5 % of the step) or while Cr2 still touched node 1 in a fine cycle (fine error up to 1 mV).
     - high
     - The chain opens while CLK is high in cycle 13. The segment selectors latch their level only on the phase generator's enables, which rise in the low phase after the comparator reports VALID (or from the timer of DR19 when it does not), once P1 and JN have fallen, so node 1 floats while the plates move. The strobe comes from the phase generator.
     - ``convert`` prints ``handoff_n1_mv`` to ``handoff_n3_mv`` at the end of cycle 13 and ``handoff_float_margin_ns``, the time from node 1's last switch opening to EN. At +0.05 V and tt (``make test``, extracted comparator, schematic front end) node 1 reads -102.2 mV after the plate step while nodes 2 and 3 keep the SAR residue of 3.34 and 3.35 mV, and EN rises 1.31 ns after P1 opens (0.98 to 1.82 ns over every conversion of ``make test``). The model comparison within 0.1 mV is not built yet.
   * - DR2
     - Noise at ss, 100 C: kT/C of the whole floating network, two Cr openings a cycle and node-3 noise referred by C_total/C_sample gave 190 µV with 34 units, over the 150 µV row.
     - high
     - C1 of 102 units, Cr2 and Cr3 one unit each, comparator noise at most 60 µV, decimator trained on noisy conversions. DR23 later moved C2 to 56 units and C3 to 24.
     - The ``model`` bench at ss_100C_1v70 prints ``noise_uv`` from 200 seeded conversions at each of two inputs, with the network reset, the Cr openings and the comparator injected at their nodes with their ``.noise`` magnitudes and printed apart (row ``noise``, 138.9 µV in ``make test``, of which the reset alone gives 77.2 µV, the Cr openings 145.1 µV and the comparator 79.7 µV, each with the code's quantization spread). The comparator alone is 61.8 µV at node 3, over the 60 µV budget (``signoff/pending``: ``comparator_noise``).
   * - DR3
     - INL: fine error and capacitor mismatch added as a peak over a sigma exceeded the 0.44 mV LSB, and the MIM corner moved the Cr ratios by 2 to 4 %.
     - high
     - Every loop capacitor is drawn from the one 80 fF cell. The ROM is fitted on the loop parameters extracted at all five corners, each spread over ±4 % of the Cr and C3 ratios with its own C1 mismatch draws. Budgets are peaks.
     - The ``model`` bench's INL ramp (8192 points over ±0.9 V) at all five corners with two mismatch samples each, printing the fine and mismatch parts apart (row ``inl``, 0.60 to 0.69 LSB in ``make test``, fine part 0.41 to 0.61 LSB, mismatch part 0.10 to 0.19 LSB). ``doc/loop_sizing.md`` records the ±4 % sweep of the sizes.
   * - DR4
     - (k-1)·512 + FINE spans -512 to 16895, so +0.9 V wrapped to 0 and k = 0 wrapped to near 16383.
     - high
     - CODE is computed signed and saturated to 0..16383, with OVER.
     - ``make rtl-test``: k = 31 with every decision high gives 16383 and OVER, k = 0 with every decision low gives 0 and OVER. ``convert`` at ±0.87 V in ``make typ``.
   * - DR5
     - Input-short mode had no bitstream, and 0 V sits on a coarse boundary, so the trim search had no stable target.
     - high
     - BIT and BIT_VALID in modes 00, 01 and 10, k = 16 in mode 01, MODE and TRIM latched at frame start.
     - The logic bench checks 128 BIT_VALID pulses and COARSE = 16 in mode 01. ``make short`` converts in mode 01 on transistors at tt: FINE is 345, 511 and 658 at TRIM 0, 8 and 15, with COARSE = 16 and 24, 42 and 60 ones of 128.
   * - DR6
     - The trim reach was short of four sigma, the step drifted with temperature, and code 8 was half a step off zero.
     - medium
     - Stage-1 input devices of 32 µm² (the plan asked for at least 16), trim units biased from the tail's own reference so that the step tracks the stage, a fixed unit on one side so that code 8 is near zero, trim rows at all five corners. The step came out near 1.2 mV rather than 1.5 mV.
     - ``trim``, 30 samples at each of the five corners, prints the trimmed offset and the untrimmed offset over the reach.
   * - DR7
     - Kit-cell selectors implied about 540 transistors and 14 minutes a conversion, too long for CI.
     - medium
     - Custom transmission-gate selectors (22 transistors each) and one shared phase generator.
     - CPU time of one typical conversion, recorded in the README, and DR13.
   * - DR8
     - The specification's two-capacitor serial feedback DAC was not in the plan.
     - high (as reported)
     - Not adopted. The levels k-1 and k+2 are applied through the bottom plates of C1, because the serial DAC needs a self-timed sequencer outside the block list, triples the simulated edges and adds a kT/C path every cycle. The README and datasheet state the difference.
     - The conversion rows themselves.
   * - DR9
     - With 102 units and a 10 kΩ source, four sampling cycles gave only 6 τ.
     - medium
     - Sampling takes 8 cycles.
     - ``sampling`` prints ``settle_error_uv`` for 8 sampling cycles from the previous frame's levels after a full-scale step through 10 kΩ, held by the row ``sampling_settle`` (at most 110 µV) at all five corners: 53.6 µV at ss, 100 C in ``make test``. ``convert`` measures the first frame after reset, which samples for 12 cycles.
   * - DR10
     - In mode 01 the feedback toggles between levels 15 and 18, so a zero offset gives one third ones, not one half. A tester that aims at equal ones and zeros picks an end code, and a plain count is 1 to 3 mV off.
     - high
     - The tester weights the 128 BIT values with the published ROM weights and picks the TRIM whose result is nearest FINE = 512.
     - ``model/run.py trim`` runs the search on the model with five known comparator offsets from -9.7 to +9.4 mV, and every pick is the best code (``doc/loop_sizing.md``). ``make short`` shows FINE rising with TRIM on transistors.
   * - DR11
     - The 15 ns decision row is judged on the schematic, so layout parasitics or an LVS failure would pass unseen.
     - high
     - A configuration of kind analog for the comparator core, with DRC, LVS and the decision row on its extracted netlist at all five corners.
     - ``signoff/comparator.toml`` holds ``decision_time`` on the extracted netlist at all five corners with DRC and LVS (1.79 ns at ss, 100 C in ``make test``), and ``signoff/eurza.toml`` simulates the extracted comparator in every bench.
   * - DR12
     - The preamplifier's input adds 50 to 90 fF to C3 and the switches load Cr2, moving the charge-transfer ratios by more than the ROM's ±2 %, and no row sees the resulting INL. The built comparator loads each side of node 3 with about 0.21 pF, about 16 % of C3, so the case holds with more margin than it claimed.
     - high
     - Take the effective ratios from the loaded circuit at each corner, centre the ROM fit on them, and apply the mismatch to these ratios in the model's INL runs.
     - ``bench/model.py`` measures every loop capacitance through the real switches, selectors and extracted comparator at the run's corner and sample: node 3 carries 0.27 pF a side besides C3 at tt, and the loaded Cr3/C3 is 0.0395 (tt) to 0.0401 (ss_100C_1v70). ``make rom`` fits the ROM on these at all five corners. The ROM first fitted on design estimates reached 0.988 LSB of INL on one mismatch sample of the extracted loop, and 0.69 LSB once refitted. DR24 is the part of the transfer that these AC capacitances leave out.
   * - DR13
     - CI budget: 18 conversions at 5 to 8 min, 150 trim searches at 16 to 24 s and the new benches, layout checks and model runs came to 173 to 259 CPU-minutes, over CI's 120-minute limit on a 2-core machine.
     - high
     - The conversion bench measures the first frame after reset, whose sampling starts from the reset level, and integrates power over that frame. ngspice solves it with KLU and a 40 ns step limit, which left the code, the fine count and the handoff residues unchanged at tt. The trim search bisects 7 steps about the trim's nominal line.
     - CPU time of one conversion at tt and at the slowest corner, and user and wall time of a clean-clone ``.ci/run``, recorded in the README.
   * - DR14
     - The planted circuit fault patched the trim DAC's device lines, which the trim rework rewrote, and once the comparator is extracted no converter bench simulates the trim DAC's schematic.
     - medium
     - The fault moved to the phase generator, which stays a schematic: ``enable_timeout_early`` draws the timer resistor at a tenth of its length.
     - signoff's faults check: ``valid_enable`` fails at all five corners (-0.0005 to 0.0007 ns against at least 5 ns in ``make test``).
   * - DR15
     - EN was fully off only 0.43 to 0.67 ns after the clock edge, while a flowed flip-flop at the fast corner can change LO and HI 0.3 to 0.6 ns after it.
     - medium
     - CLK now closes the selectors' enables directly. The phase bench prints the latest off time, and the flow must hold LO, HI, JOIN, SAMPLE and LOOP for at least that time plus margin.
     - ``phase`` prints ``en_off_ns``, held by the row ``enable_off`` (at most 1 ns): 0.31 to 0.50 ns over the five corners in ``make test``. ``flow/constraint.sdc`` holds LO, HI, JOIN, SAMPLE, LOOP and SHORT for at least 1.0 ns after the edge, and the ``flow`` bench's hold slack covers it (0.091 ns at ff_n40C_1v95 in ``make test``, with the earliest selector output 1.44 ns after the edge). The d_cosim delay of every transistor bench (1 ns) is below the routed controller's earliest selector output, which the flow script checks.
   * - DR16
     - In input-short mode a short that ties the selectors to VCM without cutting the pins off lets +0.87 V through 10 kΩ push 43.5 µA through a switch, 158 codes of false offset that the trim search would build in.
     - medium
     - Series switches between the pins and the selectors (``cells/input_short.sch``), open in mode 01, and switches that tie the selector inputs to VCM.
     - ``make short`` at TRIM 8 and tt: FINE is 511 with 0 V, +0.87 V and -0.87 V on the pins through 10 kΩ, and the pins carry 7.1 to 7.3 nA on average while C1 samples VCM.
   * - DR17
     - The overdrive bench as first ordered judged ±1 mV at TRIM 0 and 15, where the threshold sits 7 to 12 mV from zero, so it could never read zero wrong decisions.
     - medium
     - ±0.5 V and ±20 mV at TRIM 0, 8 and 15 in both orders, and ±1 mV only at TRIM 8 about a threshold bisected in the same run.
     - ``overdrive`` prints ``wrong_decisions``, held by the row ``overdrive`` (at most 0): 0 at all five corners in ``make test``.
   * - DR18
     - The trim search misjudged one code in 20 to 27 of 30 samples at every corner, always the one judged at the 16th strobe, and further codes at ff, -20 C. ngspice lost that PULSE edge's breakpoint and stepped over the latch's regeneration, the latch's fast tail let the time step set its threshold (15 to 30 mV at the latch), and stage 3 reached only 89 to 94 % of its level by the strobe.
     - high
     - Benches give the strobe as a PWL. The StrongARM has a W = 0.5, L = 0.5 tail and a W = 4, L = 0.3 pair, so its pair integrates before it regenerates. Stage 1 runs at 56 µA and stage 2 at 24 µA into a 16 µm² stage-3 pair, so every stage settles within the high phase.
     - ``trim``, 30 samples at all five corners: ``trimmed_offset`` at most 0.69 mV and ``trim_range`` at most 0.108 in ``make test``, with the extracted comparator, and no code more than half a step off the ramp in any of the 150 samples. ``overdrive`` and ``decide`` at all five corners.
   * - DR19
     - A cycle with no decision left the plates where they were, after sampling on no reference at all, because EN needed VALID, while the controller counted whatever D held.
     - high
     - The phase generator raises its enable from a timer (a poly resistor into an NMOS gate capacitor, recharged while CLK is high) 24 to 33 ns after the falling edge when VALID stays low, so the SR latch's held decision is applied and counted.
     - ``phase`` rows ``timeout_enable`` (3.52 ns at least before the rising edge once the 48-unit plate has settled) and ``valid_enable`` (a decision raises EN at least 7.5 ns before the timer would) at all five corners in ``make test``.
   * - DR20
     - At the start of sampling an input switch conducted for 0.17 to 0.42 ns while the last reference switch of the same plate was still on.
     - medium
     - The reference switches follow RST and the input switches follow SMP through a delay inverter.
     - ``sampling`` row ``break_before_make``: 0.59 ns at least, at all five corners in ``make test``.
   * - DR21
     - Each trim bit was one device with m = 2^i, so a bit's units shared one mismatch draw and the step errors under mismatch were those of one device scaled by its weight.
     - medium
     - Each of the 15 steering units and the fixed unit is its own instance, with one switch pair per bit.
     - ``trim``, 30 samples at all five corners.
   * - DR22
     - The locked corners pair slow transistors with high resistance and capacitance and fast with low, so a block that depends on a ratio of the two is never seen with them crossed.
     - medium
     - ``make crossed`` runs every block's short bench at fast transistors at 100 C and 1.7 V, slow transistors with low resistors and capacitors, and fast transistors with high resistors and capacitors. Slow transistors at -20 C and 1.7 V is a locked corner.
     - ``doc/crossed_corners.md`` gives each block's result at each crossing.
   * - DR23
     - The plan's loop (C2 64, C3 16 with 8 units on node 2) left 1.015 LSB of fine INL on the model at one corner of a ±4 % spread of the Cr and C3 ratios, and 1.03 to 1.06 LSB with C1 mismatch at tt.
     - high
     - A sweep of 22 candidates on the model chose C2 of 56 units and C3 of 24 with 5 on node 2, in the same 184 units a side. A feedforward near a fifth of C3 gives the lowest rms error.
     - ``doc/loop_sizing.md`` and the ``inl`` row at all five corners.
   * - DR24
     - The model takes Cr2 from an AC capacitance. In a transient through the real P1 switch node 1 gives up 1.6 to 4.6 % more charge than that predicts at tt, ss and ff at 100 C, and 1.3 % less at ff at -20 C, while Cr2 keeps 1.2 to 1.6 % more swing than node 1. The INL is steep in this: Cr2 scaled by 1.046 at ff_100C_1v90 moves the fine INL from 0.50 to 0.77 LSB, and to 1.0 LSB with one mismatch draw. The tt agreement inputs barely see it (at most 2 codes).
     - medium
     - Not taken into the model. A second transient with a larger plate step gave gains of 0.997 to 1.064 with the corners' order reversed, so the effect is not a fixed gain that one number per corner can carry. Transistor conversions at -0.852 V and -0.8274 V, the inputs the model finds most sensitive, are compared with the model at three corners instead, and the case stays open (``signoff/pending``: ``switch_transfer``).
     - The ``agreement`` row at tt (at most 2 codes in ``make test``), and conversions at -0.852 V and -0.8274 V at ff_100C_1v90, ff_m20C_1v90 and ss_100C_1v70 outside CI, whose transistor codes lie within 3 codes of the model and within 2 codes of ideal (README).
   * - DR25
     - The noise row is held at ss, 100 C with the high MIM corner. With the low MIM corner at 100 C the model estimates more: 151 µV at ff_100C_1v90, and about 154 µV with the capacitances of ff_100C_1v90 and the comparator noise of ss_100C_1v70.
     - medium
     - None within the frame, because a larger Cr, which would lower the Cr noise, breaks the INL (DR23's sweep). The figures are recorded in the README, in ``doc/loop_sizing.md`` and in ``signoff/pending`` (``noise_other_corners``).
     - ``model/run.py noise`` on the parameters extracted at each corner.
   * - DR26
     - The extracted trim step is 1.09 to 1.34 mV, so the upward reach is 7.7 to 9.4 mV against the plan's 10.5 mV. A sample with +9.4 mV of offset at ss, 100 C would keep 1.09 mV after the best code.
     - low
     - None. Such an offset is 4.7 of the 2 mV sigma of the plan, and the ``trim_range`` row, which holds the sigma under a quarter of the reach, is met at every corner.
     - ``trim`` rows at all five corners.
   * - DR27
     - The sampling bench still counted 174 joined units to fixed potentials after the resize, which is 177 now, so its settled charge was off by a few µV.
     - low
     - Corrected to 177.
     - ``sampling`` row ``sampling_settle`` at all five corners.
