Design review
=============

Before any design work the plan went to reviewers who had no part in it and who had only the specification and the plan. DR1 to DR9 are failures they showed by working concrete cases through it, each with the fix that the plan took and the run that covers it now. DR10 to DR12 come from a second reading of the fixed plan and have not been simulated as cases of their own. Where the covering part is not built yet, the case also stands in ``signoff/pending``.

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
     - The chain opens while CLK is high in cycle 13. The segment selectors latch their level only on the phase generator's EN, which rises in the low phase after the comparator reports VALID, once P1 and JN have fallen, so node 1 floats while the plates move. The strobe comes from the phase generator.
     - ``convert`` prints ``handoff_n1_mv`` to ``handoff_n3_mv`` at the end of cycle 13 and ``handoff_float_margin_ns``, the time from node 1's last switch opening to EN. At +0.05 V and tt (schematic, CI run of ``make test``) node 1 reads -102.2 mV after the plate step while nodes 2 and 3 keep the SAR residue of 3.35 and 3.36 mV, and EN rises 0.91 ns after P1 opens (0.72 to 1.24 ns over every corner run). The model comparison within 0.1 mV is not built yet.
   * - DR2
     - Noise at ss, 100 C: kT/C of the whole floating network, two Cr openings a cycle and node-3 noise referred by C_total/C_sample gave 190 µV with 34 units, over the 150 µV row.
     - high
     - C1 of 102 units, C2 64, C3 16, Cr2 and Cr3 one unit each, comparator noise at most 60 µV.
     - The model's noise run is not built yet (``signoff/pending``: ``eurza:spec:noise``).
   * - DR3
     - INL: fine error and capacitor mismatch added as a peak over a sigma exceeded the 0.44 mV LSB, and the MIM corner moved the Cr ratios by 2 to 4 %.
     - high
     - Every loop capacitor is drawn from the one 80 fF cell. The ROM is fitted over ±2 % of the ratios. Budgets are peaks.
     - The model's INL ramp is not built yet (``eurza:spec:inl``).
   * - DR4
     - (k-1)·512 + FINE spans -512 to 16895, so +0.9 V wrapped to 0 and k = 0 wrapped to near 16383.
     - high
     - CODE is computed signed and saturated to 0..16383, with OVER.
     - ``make rtl-test``: k = 31 with every decision high gives 16383 and OVER, k = 0 with every decision low gives 0 and OVER. ``convert`` at ±0.87 V in ``make typ``.
   * - DR5
     - Input-short mode had no bitstream, and 0 V sits on a coarse boundary, so the trim search had no stable target.
     - high
     - BIT and BIT_VALID in modes 00, 01 and 10, k = 16 in mode 01, MODE and TRIM latched at frame start.
     - BIT and BIT_VALID exist in normal mode. Mode 01 is not built yet (``mode_input_short``).
   * - DR6
     - The trim reach was short of four sigma, the step drifted with temperature, and code 8 was half a step off zero.
     - medium
     - Stage-1 input devices of 32 µm² (the plan asked for at least 16), trim units biased from the tail's own reference so that the step tracks the stage, a fixed unit on one side so that code 8 is near zero, trim rows at all five corners. The step came out near 1.2 mV rather than 1.5 mV.
     - ``trim``, 30 samples at each of the five corners, prints the trimmed offset and the untrimmed offset over the reach.
   * - DR7
     - Kit-cell selectors implied about 540 transistors and 14 minutes a conversion, too long for CI.
     - medium
     - Custom transmission-gate selectors and one shared phase generator.
     - CPU time of one typical conversion, recorded in the README.
   * - DR8
     - The specification's two-capacitor serial feedback DAC was not in the plan.
     - high (as reported)
     - Not adopted. The levels k-1 and k+2 are applied through the bottom plates of C1, because the serial DAC needs a self-timed sequencer outside the block list, triples the simulated edges and adds a kT/C path every cycle. The README and datasheet state the difference.
     - The conversion rows themselves.
   * - DR9
     - With 102 units and a 10 kΩ source, four sampling cycles gave only 6 τ.
     - medium
     - Sampling takes 8 cycles.
     - ``convert`` at ±0.87 V measures the second frame, whose plates start from the previous frame's levels.
   * - DR10
     - In mode 01 the feedback toggles between levels 15 and 18, so a zero offset gives one third ones, not one half. A tester that aims at equal ones and zeros picks an end code, and a plain count is 1 to 3 mV off.
     - high
     - The tester weights the 128 BIT values with the published ROM weights and picks the TRIM whose result is nearest FINE = 512.
     - Not built yet (``trim_search_rule``, ``mode_input_short``).
   * - DR11
     - The 15 ns decision row is judged on the schematic, so layout parasitics or an LVS failure would pass unseen.
     - high
     - A configuration of kind analog for the comparator core, with DRC, LVS and the decision row on its extracted netlist at all five corners.
     - Not built yet (``comparator_analog``, ``comparator_layout``).
   * - DR12
     - The preamplifier's input adds 50 to 90 fF to C3 and the switches load Cr2, moving the charge-transfer ratios by more than the ROM's ±2 %, and no row sees the resulting INL. The built comparator loads each side of node 3 with about 0.21 pF, about 16 % of C3, so the case holds with more margin than it claimed.
     - high
     - Take the effective ratios from the loaded circuit at each corner, centre the ROM fit on them, and apply the mismatch to these ratios in the model's INL runs.
     - Not built yet (``loaded_ratios``, ``rom_decimator``).
