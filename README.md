# Eurza

Eurza is a 14-bit passive zoom ADC on SKY130 for on-chip test of an optical-link transceiver. It converts laser-bias sense voltages, photodiode monitor levels and supply taps at 55 kS/s over a ±0.9 V differential range, and a production tester drives it through a test port. A 5-bit SAR on the coarse capacitor array C1 chooses a zoom window [k-1, k+2], and a second-order passive switched-capacitor incremental loop with no op-amp resolves the residue in 128 cycles. Each conversion is a 144-cycle frame of an 8 MHz clock.

```
 VINP/VINN ─TG─┐                       ┌─ Cr2 ─┐           ┌─ Cr3 ─┐
 VREFP/VREFN ─TG┤ C1: 102 x 80 fF       │       │           │       │
 VCM ─TG───────┤ bottom plates ─► node1 ┴──► node2 (C2) ──────┴──► node3 (C3) ─► preamp x3 ─► StrongARM ─► D
               └── segment selectors ◄── LO / HI / EN ◄── controller and phase generator ◄──────────────────┘
 bias (res_high_po reference) ─► preamp tails, trim DAC (TRIM[3:0] on stage 1)
 CLK ─► controller (SystemVerilog in d_cosim) ─► phase generator and selectors (transistors)
```

## Results

Every figure below comes from `make test`, which runs `signoff run signoff/eurza.toml` on a clean clone. All of them are simulations of the schematic view (xschem netlists with estimated wire loads, no layout yet); nothing comes from the model or from an extracted layout yet. The conversion rows are worst cases over the listed inputs and corners, and the trim rows over 30 fixed-seed mismatch samples at each corner.

| row | figure | limit | status | margin |
|---|---|---|---|---|
| window_typical: input inside the chosen window, five inputs at tt | 1.005 coarse LSB at 0.4503 V | at least 0.25 | met | 0.755 LSB |
| error_typical: final code against ideal, five inputs at tt | 0.234 % of full scale at 0.4503 V | at most 0.5 % | met | 0.266 % |
| window_corners: 0.4503 V and 0.87 V at all five corners | 1.005 coarse LSB at tt, 0.4503 V | at least 0.25 | met | 0.755 LSB |
| error_corners: 0.4503 V and 0.87 V at all five corners | 0.234 % of full scale at 0.4503 V (tt, both ss corners and ff -20 C give code 12329) | at most 0.5 % | met | 0.266 % |
| power at tt, supply, reference and input | 128.2 µW at 0.05 V (logic left out, since d_cosim draws nothing) | at most 400 µW | met | 272 µW |
| trimmed_offset, best code per sample | 0.59 mV at tt, 0.51 mV at ss -20 C; at ss 100 C, ff 100 C and ff -20 C 27 of 150 searches stop and ff -20 C reaches 1.13 mV | at most 1 mV | open | see `signoff/pending` |
| trim_range, sigma of untrimmed offset over reach | 0.12 at tt and ss -20 C; not measurable at the other corners | at most 0.25 | open | see `signoff/pending` |
| decision_time at 1 mV overdrive from the filter capacitor | 0.73 ns at ss 100 C (schematic; the extracted comparator is not drawn yet) | at most 15 ns | met on the schematic | 14.3 ns |
| noise at ss 100 C (model, from .noise) | not built | at most 150 µV rms | open | |
| noise_stretch (model) | not built | at most 80 µV rms | stretch | |
| inl at 12 bits (model) | not built | at most 1 LSB | open | |
| agreement of model and transistors at tt | not built | at most 0.05 % | open | |
| logic_failures and logic_checks | not built | 0 failures, at least 100 checks | open | |
| setup_slack, hold_slack, route_violations | not built | at least 0 ns, 0 violations | open | |

The controller's own Icarus benches (`make rtl-test`) pass with 53,820 checks over 29 frames, 3,936 reset checks and 867 checks of the d_cosim bit order. They check the frame timing, the SAR, the window and the saturation of CODE at both ends (design review DR4).

One conversion, two frames of which the second is measured, takes 9 min 31 s of CPU on one core in `signoff sim signoff/eurza.toml convert --corner tt_27C_1v80 --at vin=0.05` with nothing else running. The design review's target was 8 minutes. The whole of `make test` took 29 minutes of wall time on 8 cores in its last clean-clone run (SIGNOFF OPEN, every open item in `signoff/pending`).

## Feedback levels through the coarse array

The specification names a two-capacitor serial feedback DAC. Eurza does not use one. The feedback levels k-1 and k+2 are applied through the bottom plates of C1 itself, which move in one step while node 1 floats. A serial DAC's LSB-first algorithm needs a charge and a share phase for each of its six bits, so twelve sub-phases in every 125 ns cycle. Those would need a self-timed sequencer, a timing block outside the specified block list whose delays vary two to three times across the corners. They would also triple the switching events that every transistor conversion simulates, and the DAC's own input path would add a kT/C sample every cycle. The 80 fF units of C1, which the specification sizes for 12-bit matching, carry the linearity of the feedback directly.

## How a conversion runs

| cycles | phase | what happens |
|---|---|---|
| 0-7 | sample | C1 bottom plates on VINP/VINN (overrange segments on VCM), every top plate on VREFP |
| 8-12 | SAR | top plates released first, nodes 1 to 3 joined, one bit a cycle |
| 13 | handoff | chain opened while CLK is high, plates move to k-1 or k+2 while CLK is low |
| 14-141 | fine | 128 loop cycles |
| 142-143 | output | CODE, COARSE and FINE updated, DONE pulsed |

In every cycle the comparator strobes on the falling clock edge. While CLK is low and the comparator has decided, the phase generator raises EN, and each segment selector latches HI when the decision is 1 and LO when it is 0. The controller therefore never sits between the decision and the plates. In the SAR it presents the two possible next trials as LO and HI, and in the fine cycles the window edges k-1 and k+2. Node 1 floats while the plates move (design review DR1).

The first-cut decimator counts the 128 decisions and adds a term for the last SAR trial: FINE is 9 times the count plus 128 for each coarse step that the last trial lies above k-1 (one or two). CODE is (k-1)·512 + FINE, computed signed and saturated to 0..16383, with OVER set when it saturated. The weighted 128-tap decimator comes with the real-number model.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| VINP, VINN | analog in | 0.45 to 1.35 V each, ±0.9 V differential |
| VREFP, VREFN, VCM | analog in | 1.35 V, 0.45 V and 0.9 V from the bench reference |
| CLK | in | 8 MHz, 144 cycles a frame |
| RST_N | in | asynchronous assert, synchronous release through two flip-flops; frame cycle 0 starts on the third rising edge after release |
| MODE[1:0], TRIM[3:0] | in | latched at frame start; TRIM 8 is mid code |
| CODE[13:0] | out | final code, offset binary, 8192 at 0 V, saturated |
| OVER | out | set when CODE was saturated |
| COARSE[4:0], FINE[10:0] | out | k and the fine result in 14-bit LSBs |
| DONE | out | one-cycle pulse when CODE is new |
| BIT, BIT_VALID | out | decisions of the fine cycles |

Only the normal mode (MODE 00) is built so far. The other modes stand in `signoff/pending`.

## Using the repository

You need the machine's EDA tools on PATH (ngspice 45 with XSPICE and d_cosim, xschem, Verilator, Icarus Verilog, Yosys), the sky130A PDK under `PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run` prints a verdict as its last line, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | netlists the xschem leaf cells into `build/xschem/` and builds the controller's d_cosim library in `build/rtl/` |
| `make typ` | converts the five typical inputs and prints coarse code, fine result and final code for each |
| `make corners` | converts 0.4503 V and 0.87 V at all five corners, then runs the comparator's fixed-seed mismatch set |
| `make unit` | runs the measurement code's unit tests |
| `make rtl-test` | runs the controller's self-checking Icarus benches |
| `make test` | the test command: builds everything from source, runs both sets of tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` checks the tools, installs any missing Debian package that the build uses, and runs `make test`.

While you work on one block, run one bench at one corner, for example `signoff sim signoff/eurza.toml decide --corner tt_27C_1v80`.

## Files

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells: transmission_gate, segment_selector, capacitor_network, phase_generator, preamp_stage, trim_dac, strongarm_latch, bias |
| `netlist/` | `comparator.spice` and `eurza.spice`, which join the leaf cells and the controller |
| `rtl/` | the controller and its d_cosim wrapper |
| `bench/` | ngspice decks and command benches: convert, decide, trim |
| `signoff/` | the locked limits, the configuration, and `pending`, the list of what is not met or not built yet |
| `tests/` | unit tests of the measurement code, RTL benches and the planted faults |
| `doc/` | the design review table and the design failure notes |
