# Design failures

Each entry is a failure met while building Eurza, with its cause and the fix that is in the design now.

## Controller and its simulation

**57-bit output vector read back wrong.** A first deck showed DONE stuck at the value of TRIM_Q[3]. The d_cosim shim tests output bits with a shift on a 32-bit integer, so bits 32 to 56 read back bits 0 to 24. The wrapper now splits the outputs into out_high[24:0] and out_low[31:0], declared in that order so that the node list is unchanged, and `make rtl` stops if Verilator lists the ports in another order.

**`ngspice vlnggen` wrote a library named `.so`.** The script takes the library name from an argument ending in `.v`, and the sources are `.sv`. The Makefile runs the same steps with Verilator directly.

**A comment read as a pragma.** A comment that began with the word "Verilator" stopped Verilator with BADVLTPRAGMA. It was reworded.

**`!$isunknown` is wrong in Icarus 13.** Assigned or passed to a task, it evaluated to 0. The benches test `(^{...}) !== 1'bx` instead.

**Synthesis top.** `read_slang` on every source made the cosim wrapper the top and inlined the controller. The controller is read with `read_slang --top eurza_controller`.

## Comparator chain

**Trim bit ratios wrong.** Binary weights set through W and nf gave bit 2 only 0.35 µA in place of 0.48 µA, which left about 1.3 mV of offset at code 8. Every bit now uses one unit device with m = 2^i, so the kit's mismatch also scales with the unit count.

**Trim step drifted with temperature.** Stacked L = 2 trim sources gave steps from 0.79 to 1.47 mV across the corners. Single L = 10 devices give 1.05 to 1.44 mV and use 23 fewer transistors.

**Comparator noise too high.** The first cut with 16 µm² input devices gave 106 µV, mostly flicker noise. The pair is now 32 µm², and two mirrored 21 fF MIM capacitors (about 42 fF) across each stage's outputs limit the noise bandwidth (64 µV at tt from `.noise`, still over the 60 µV budget at the hot corners).

**decide failed at ss, 100 C.** After the 0.5 V opposite overdrive the chain had not recovered by the next strobe, and stage 3 was still about -31 mV off. Each stage now has an equalize switch that shorts its outputs while VALID is high, so it starts every phase 1 from zero.

**Trim search too slow.** One ngspice run a bisection step took 80 s a sample. All steps now run in one ngspice session that calls back to the script between transients, which takes 16 to 24 s a sample.

**Simulator output in the project root.** ngspice wrote `bsim4v5.out` into the folder it ran in. The trim search now runs ngspice in its own run folder.

**Latch flipped after a repeated decision.** In the trim search code 15 read offsets anywhere from -13 to +11 mV while codes 0 to 14 formed a clean ramp. When the decision did not change, VALID rose as soon as SET crossed its threshold, before the StrongARM had fully regenerated. VALID equalized all three preamplifier stages, stage 3's outputs collapsed by about 0.4 V within a nanosecond, and the latch flipped. Stage 3 is no longer equalized, and stages 1 and 2 still are, so the chain still recovers within phase 1.

**Latch misjudges large overdrives at the hot and fast corners (open).** With stage 3 out of the equalizer, the trim search at tt and at ss, -20 C gives clean ramps, but at ss, 100 C, ff, 100 C and ff, -20 C the top codes still read wrong offsets in 27 of 150 samples. Traced at ss, 100 C, code 15: stage 3 drove +0.6 V with its positive output at VDD, the StrongARM's tail node had charged to about 1.18 V through the input device during reset, and after the strobe ON fell first although XP discharged first. The root cause inside the latch is not found yet. A second try, equalizing stage 1 alone, helped at ff, 100 C but failed more samples at ff, -20 C and was reverted. The trim rows stand in `signoff/pending` at those corners.

## Front end

**Width parameters ignored.** With `top_is_subckt`, xschem writes no parameters on the `.subckt` line, so `W=WN` failed. Each schematic now carries its default `.param` lines, which an instance's values override.

**Reset against sampling.** SMPB began to rise 0.02 ns before RST was fully off at tt. Two delay inverters in the phase generator give 0.10 to 0.21 ns of margin.

**Plate settling.** The first switches (0.4 and 0.1 µm a unit) took 31 to 32 ns to settle the 48-unit plate to 0.1 mV at ss. Switches and drivers were widened 1.5 times, and it now settles in 24 ns.

**Break-before-make between the reference switches.** With the weak drivers at L = 0.6 µm the P-plate margin was 0.145 ns at ff. L = 1.0 µm raised it to 0.36 ns.

**EN closed after the controller's edge.** EN is fully off only 0.43 to 0.67 ns after CLK crosses 50 %, so a LO/HI change right at the edge could be latched. The controller's outputs reach the analog side 1 ns after its clock edge, which stands for its clock-to-output delay and wiring.


## Converter

**Plain count missed the window position.** The first transistor conversions at tt put every input in the right window, but a plain count of ones (FINE = 12 per one) was off by up to 119 codes (0.73 % of full scale at 0.4503 V). The error followed the last SAR trial's distance from the input, at about a third of it. The joined SAR leaves about 45 % of the residue charge on nodes 2 and 3, and node 2, which Cr2 fills at 1/64 a cycle, returns only part of it within 128 cycles. The decimator now weights the count by 3/4 (9 LSBs a one) and adds a quarter step (128 LSBs) for each step that the last trial lies above k-1. Worked on the five typical results, the largest error falls from 119 to 38 codes. The fitted ROM replaces this estimate once the model exists.
