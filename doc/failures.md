# Design failures

Each entry is a failure met while building Eurza, with its cause and the fix that is in the design now.

## Controller and its simulation

**57-bit output vector read back wrong.** A first deck showed DONE stuck at the value of TRIM_Q[3]. The d_cosim shim tests output bits with a shift on a 32-bit integer, so bits 32 to 56 read back bits 0 to 24. The wrapper now splits the outputs into out_high[24:0] and out_low[31:0], declared in that order so that the node list is unchanged, and `make rtl` stops if Verilator lists the ports in another order.

**`ngspice vlnggen` wrote a library named `.so`.** The script takes the library name from an argument ending in `.v`, and the sources are `.sv`. The Makefile runs the same steps with Verilator directly.

**A comment read as a pragma.** A comment that began with the word "Verilator" stopped Verilator with BADVLTPRAGMA. It was reworded.

**`!$isunknown` is wrong in Icarus 13.** Assigned or passed to a task, it evaluated to 0. The benches test `(^{...}) !== 1'bx` instead.

**Synthesis top.** `read_slang` on every source made the cosim wrapper the top and inlined the controller. The controller is read with `read_slang --top eurza_controller`.
