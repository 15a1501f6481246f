Design review
=============

Before any design work the plan went to reviewers who had no part in it and who had only the specification and the plan. DR1 to DR9 are failures they showed by working concrete cases through it, each with the fix that the plan took and the run that covers it now. DR10 to DR12 come from a second reading of the fixed plan. DR13 to DR17 come from a reading of the first converter as built, and DR18 to DR22 are the repairs made with them. DR23 to DR27 come from a review of the resized loop and the fitted decimator by a reviewer who had no part in them. DR28 to DR43 come from a reading of the converter as first signed off, by two reviewers on the transistor netlists and on the model, a whole-frame transient (DR43), and a further reviewer who read the plan of the margin work (DR38 to DR42). Where a case is still open, it also stands in ``signoff/pending``.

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
     - ``convert`` prints ``handoff_n1_mv`` to ``handoff_n3_mv`` at the end of cycle 13 and ``handoff_float_margin_ns``, the time from node 1's last switch opening to EN. At +0.05 V and tt (``make test`` at commit 012e0e5, extracted comparator, schematic front end) node 1 reads -101.3 mV after the plate step while node 3 keeps the SAR residue of 4.08 mV and node 2, outside the SAR since DR43, 0.82 mV, and EN rises 1.28 ns after P1 opens (1.01 to 1.87 ns over every conversion of ``make test``). The model comparison within 0.1 mV is not built yet.
   * - DR2
     - Noise at ss, 100 C: kT/C of the whole floating network, two Cr openings a cycle and node-3 noise referred by C_total/C_sample gave 190 µV with 34 units, over the 150 µV row.
     - high
     - C1 of 102 units, Cr2 and Cr3 one unit each, comparator noise at most 60 µV, decimator trained on noisy conversions. DR23 later moved C2 to 56 units and C3 to 24, and DR33 to 40 and 36 units with Cr3 of two units.
     - The ``model`` bench at ss_100C_1v70 prints ``noise_uv``, pooled over 32,000 seeded conversions at 16 inputs, with every source (the two reset groups, JN's opening, the Cr openings and the comparator from 1 Hz) injected at its node with its ``.noise`` magnitude and each part printed as the total less the run without it (row ``noise``, DR28, DR29). The comparator is 65.2 µV at node 3 at ss_100C_1v70, over the 60 µV budget (``signoff/pending``: ``comparator_noise``).
   * - DR3
     - INL: fine error and capacitor mismatch added as a peak over a sigma exceeded the 0.44 mV LSB, and the MIM corner moved the Cr ratios by 2 to 4 %.
     - high
     - Every loop capacitor is drawn from the one 80 fF cell. The ROM is fitted on the loop parameters extracted at all five corners, each spread over ±4 % of the Cr and C3 ratios with its own C1 mismatch draws. Budgets are peaks.
     - The ``model`` bench's INL ramp (every 14-bit code over ±0.9 V, DR30) at all five corners with two mismatch samples each, printing the fine and mismatch parts apart (row ``inl``, 0.81 to 0.87 LSB after the resize). ``doc/loop_sizing.md`` records the ±4 % sweep of the sizes, and ``make inl-yield`` the INL over 100 draws (DR35).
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
     - The conversion bench measures the first frame after reset, whose sampling starts from the reset level, and integrates power over that frame. ngspice solves it with KLU, a 40 ns step limit and, since DR38, the default truncation tolerance that XSPICE had cut. The trim search bisects only the codes that its rows need (DR38).
     - CPU time of one conversion at tt (53 s, was 5 min 7 s on the machine of the earlier figure and 121 s on this one), of a trim sample (3.6 s at tt, 5.0 s at ss_m20C_1v70 with the 27 C search) and user and wall time of a clean-clone ``.ci/run``, recorded in the README.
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
     - Taken into the model since DR32: Cr2 is solved from node 1's loss in two opposite plate steps under Gear integration. The earlier scatter came from trapezoidal ringing on the plates after they moved.
     - The ``model`` bench's sharing check (DR32) and ``make sensitive`` (DR34).
   * - DR25
     - The noise row is held at ss, 100 C with the high MIM corner. With the low MIM corner at 100 C the model estimates more: 151 µV at ff_100C_1v90, and about 154 µV with the capacitances of ff_100C_1v90 and the comparator noise of ss_100C_1v70.
     - medium
     - The project row ``noise_corners`` holds the noise at all five corners since DR33, from the sampled runs of the INL row.
     - ``noise_corners``: 141.3 µV at ff_100C_1v90 with the resized loop.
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
   * - DR28
     - The comparator's ``.noise`` was integrated from 10 kHz, on the view that slower noise is offset, though it changes from frame to frame and no trim removes it. The chain's opening at the handoff drew no kT/C in the model.
     - high
     - The comparator is integrated from 1 Hz, and its spectrum's autocorrelation at the strobe instants is split into a part held for the frame, three first-order parts with corners at 10 kHz, 100 kHz and 1 MHz, and a part drawn at each decision, whose powers add up to the whole. JN's opening is drawn as kT/C between node 1 and node 3 with Cr3, sized from ``.noise`` of the two groups' charges.
     - The ``model`` bench's noise run prints the split. At ss_100C_1v70 the comparator is 65.2 µV at node 3 from 1 Hz (62.2 µV from 10 kHz), 15.9 µV of it held for the frame, and JN's opening is 55.1 µV across the switch, 0.885 of kT/C, a part of 11.4 µV at the input (``signoff sim signoff/eurza.toml model --samples 2``, five corners, after ``make rom``).
   * - DR29
     - 200 conversions at two inputs estimated the noise within about ±7 µV against 11 µV of margin, and the parts printed apart contradicted the total.
     - high
     - 16 inputs across one coarse step, 2,000 conversions each in the noise row's run and 1,000 in each sampled run, fixed seeds. The parts are each the total less the run without that source, on paired draws (DR41). What no source holds alone is the code's own quantization error, which any noise spreads from one conversion to the next; it is printed as the shared part beside the noiseless quantization spread.
     - The ``model`` bench's noise run: 130.9 µV at ss_100C_1v70 with a 95 % upper bound of 131.8 µV, each input's rms printed beside it.
   * - DR30
     - The INL ramp's point i lay on 14-bit code 2i+1, so half of the codes were never converted.
     - high
     - 16,384 points, one per code, each at a seeded random place within its code.
     - The ``model`` bench's INL run at every corner: 0.81 to 0.87 LSB with both samples (``inl`` row).
   * - DR31
     - Node 3's capacitance was extracted with STROBE low, so stage 1's Miller capacitance loaded it, while P2 closes with the latch decided and stages 1 and 2 equalized.
     - medium
     - Node 3 is measured in a transient in which the latch decides after a 20 mV push and its equalizer closes, from the charge of centred 10 mV steps on its holding sources. The bench fails if VALID, D or DB leave their rails during the steps. The other nodes are held by their own sources, so the comparator's state does not reach them.
     - The ``model`` bench's extraction: node 3 carries 208 to 224 fF a side besides C3 over the corners, about 55 fF less than before, and the ROM was refitted (``make rom``).
   * - DR32
     - Through the real P1 switch node 1 gave up 1.6 to 4.6 % more charge than Cr2's AC capacitance predicts. The comparison only printed, and the ROM fit spread Cr2 and Cr3 together.
     - high
     - The cause is P1's channel charge, which grows with the node voltage (about 3.4 fF a volt at tt) and of which about a third lands on Cr2 when P1 opens. The earlier readings scattered because trapezoidal integration rang on the plates. The model takes Cr2 as node 1 sees it through P1, solved from two opposite plate steps under Gear integration, which drops any fixed injection. The bench fails when a change of any sharing step between two runs (full less reverse, full less 0.6 times) departs from the charge equations by more than 0.5 % of its two steps. The ROM fit spreads Cr2, Cr3 and C3 apart.
     - The ``model`` bench's sharing check at every corner: Cr2 through P1 is 1.6 to 2.1 % over its AC capacitance, and the worst error is 0.29 % of the steps (C3F at ff_m20C_1v90). ``make sensitive`` (DR34).
   * - DR33
     - 138.9 µV at ss_100C_1v70 and 151 µV at ff_100C_1v90, which no row saw.
     - high
     - Node 2 is kept out of the SAR (DR43), and a sweep of 14 candidates with every source at every corner chose C2 of 40 units, C3 of 36 with 7 on node 2, and Cr3 of two units (181 units a side). The project row ``noise_corners`` holds the noise at every corner. The aim of 120 µV and 0.8 LSB is not reached: at ff_100C_1v90 even removing the comparator would not free enough variance, and halving its part costs about 300 µW (``signoff/pending``: ``noise_margin``, ``inl_margin``).
     - ``noise`` (130.9 µV at ss_100C_1v70) and ``noise_corners`` (115.2 to 141.3 µV over the five corners and both samples), ``inl`` (0.81 to 0.87 LSB), ``doc/loop_sizing.md``.
   * - DR34
     - The agreement row allows 8 codes and its five inputs barely see the P1 transfer.
     - medium
     - ``make sensitive`` finds the two inputs whose model code moves most when Cr2 through P1 changes by 2 %, summed over the five corners, converts them on transistors at every corner and compares each with the model of the same netlist and corner.
     - ``make sensitive`` (outside CI): at -0.8378 V and -0.6652 V the transistor codes lie within 2 codes of the model at all five corners (README).
   * - DR35
     - The INL row rests on two mismatch draws.
     - medium
     - ``make inl-yield`` draws C1's units in the model from the kit's MIM mismatch coefficient (0.0743 % a unit) on the capacitances extracted at tt_27C_1v80 and at the corner with the worst INL, 100 fixed-seed draws each, after checking the sigma against two extracted mismatch samples.
     - ``make inl-yield`` (outside CI): 95th percentile 0.992 LSB at tt_27C_1v80 and 1.005 LSB at ss_100C_1v70, worst 1.040 and 1.038 LSB, 4 and 6 draws of 100 over 1 LSB (``signoff/pending``: ``inl_yield``). The extracted samples deviate 0.76 times the kit's sigma.
   * - DR36
     - A tester trims once at room temperature, while the trim step moves from 1.09 to 1.34 mV over the corners.
     - medium
     - In each sample of the ``trim`` bench a short search at 27 C and 1.8 V picks the tester's code, and that code's offset is read at the corner's own temperature and supply in the same ngspice session. The project row ``trim_held`` holds it at 1 mV.
     - ``trim_held`` at all five corners, 30 samples each: 0.719 mV at worst (ff_100C_1v90, sample 14), with the bisection good to ±0.0625 mV. No sample of 150 exceeds 1 mV, so the share of parts over 1 mV is at most 2.0 % at 95 % confidence.
   * - DR37
     - Budgets for the capacitor network's layout: about ±1 fF on the Cr nodes, at most 0.2 fF from node 1 to other segments' plate nets, at most 0.05 fF from plate nets to nodes 2 and 3.
     - high
     - Not built yet. The capacitor network is drawn next, with these budgets, and the ROM is refitted on its extracted array (``signoff/pending``: ``capacitor_network_layout``).
     - None yet.
   * - DR38
     - CI would have taken about 189 CPU-minutes with the new runs.
     - high
     - The conversions keep ngspice's default truncation tolerance (``set xtrtol=7``), which XSPICE had cut to 1 for the whole circuit; a conversion at tt fell from 121 s to 53 s of CPU. The trim search bisects only codes 0, 8 and 15, the best code and the tester's code with their neighbours. The flow reuses global routing's pin access and pads the cells, 209 s of CPU against 365 s.
     - User and wall time of the clean-clone ``.ci/run``, in the README.
   * - DR39
     - Growing the loop raises node 3's and the reset's noise by C_total/C_sample.
     - high
     - The sweep prints C_total/C_sample and each source's part at every corner. The drawn loop lowers C_total/C_sample from 1.96 to 1.93.
     - ``doc/loop_sizing.md``.
   * - DR40
     - The worst of several noise estimates reads high and could fail a met row by chance.
     - high
     - ``noise_uv`` is the rms pooled over all conversions about each input's own mean.
     - The ``model`` bench's noise run, which prints each input's rms beside the pooled figure.
   * - DR41
     - Leave-one-out parts on unpaired draws.
     - medium
     - Every source is drawn at every event whatever its size and scaled by it, so two runs differ in one source alone.
     - ``tests/unit/test_model_noise.py``: a source of zero size gives identical codes and a part of exactly zero; a known source returns its own size within 5 %.
   * - DR42
     - A ramp at random places within each code, judged against the continuous input, carries the output's own rounding.
     - medium
     - Each code is judged against the ideal 14-bit quantizer's code for the same input before the best-fit line.
     - ``tests/unit/test_model_ramp.py`` (an ideal quantizer reads 0 LSB; two ramp seeds agree within 0.02 LSB on the model) and the INL run.
   * - DR43
     - The joined SAR left its residue on nodes 2 and 3, so about 38 fine cycles passed before node 3 crossed and only about 90 resolved the input.
     - medium
     - The chain joins node 3 to node 1 alone and node 2 has its own reset switch on RST, while P1 stays open outside the loop cycles, so node 2 starts the fine cycles at rest. A handoff that moves nodes 2 and 3 fully to the loop's steady state needs charge moved onto node 1, which passive switches cannot do.
     - ``convert`` at +0.1234 V and tt: node 2 holds 6.0 mV after the handoff (24.5 mV with P1 closed during the SAR). ``doc/loop_sizing.md`` gives the trial on the model.

