# Eurza

Eurza is a 14-bit passive zoom ADC on SKY130 for on-chip test of an optical-link transceiver. It converts laser-bias sense voltages, photodiode monitor levels and supply taps at 55 kS/s over a ±0.9 V differential range, and a production tester drives it through a test port. A 5-bit SAR on the coarse capacitor array C1 chooses a zoom window [k-1, k+2], and a second-order passive switched-capacitor incremental loop with no op-amp resolves the residue in 128 cycles. Each conversion is a 144-cycle frame of an 8 MHz clock.

```
 VINP/VINN ─TG─┐                       ┌─ Cr2 ─┐           ┌─ Cr3 ─┐
 VREFP/VREFN ─TG┤ C1: 102 x 80 fF       │       │           │       │
 VCM ─TG───────┤ bottom plates ─► node1 ┴──► node2 (C2) ──────┴──► node3 (C3) ─► preamp x3 ─► StrongARM ─► D
               └── segment selectors ◄── LO / HI ◄── controller        ENHI / ENLO ◄── phase generator ◄──┘
 bias (res_high_po reference) ─► preamp tails, trim DAC (TRIM[3:0] on stage 1)
 CLK ─► controller (SystemVerilog in d_cosim) ─► phase generator and selectors (transistors)
```

## Results

Every figure below comes from `make test`, which runs `signoff run` on `signoff/eurza.toml` and `signoff/comparator.toml` in a clean clone. The comparator is simulated from its extracted layout (`parasitics = "c"`) in both configurations. The phase generator, segment selectors, switches and capacitor network are still schematics with estimated wire loads, so signoff marks the conversion and front-end rows "met on the schematic". Nothing comes from the model yet. The conversion rows are worst cases over the listed inputs and corners, and the trim rows over 30 fixed-seed mismatch samples at each of the five corners.

| row | figure | limit | view | status | margin |
|---|---|---|---|---|---|
| window_typical: input inside the chosen window, five inputs at tt | 1.005 coarse LSB at 0.4503 V | at least 0.25 | extracted comparator, schematic front end | met | 0.755 LSB |
| error_typical: final code against ideal, five inputs at tt | 0.234 % of full scale at 0.4503 V | at most 0.5 % | extracted comparator, schematic front end | met | 0.266 % |
| window_corners: 0.4503 V and 0.87 V at all five corners | 1.005 coarse LSB at tt, 0.4503 V | at least 0.25 | extracted comparator, schematic front end | met | 0.755 LSB |
| error_corners: 0.4503 V and 0.87 V at all five corners | 0.234 % of full scale at tt, 0.4503 V | at most 0.5 % | extracted comparator, schematic front end | met | 0.266 % |
| power at tt, supply, reference and input | 231 µW at 0.05 V (logic left out, since d_cosim draws nothing) | at most 400 µW | extracted comparator, schematic front end | met | 169 µW |
| trimmed_offset, best code per sample | 0.69 mV at ff 100 C, sample 12 | at most 1 mV | extracted comparator | met | 0.31 mV |
| trim_range, sigma of untrimmed offset over reach | 0.108 at ss -20 C | at most 0.25 | extracted comparator | met | 0.142 |
| decision_time at 1 mV overdrive from the filter capacitor | 1.79 ns at ss 100 C, in both configurations | at most 15 ns | extracted comparator | met | 13.2 ns |
| comparator DRC and LVS | no DRC error in either deck, LVS match | zero errors, a match | layout | met | |
| noise at ss 100 C (model, from .noise) | not built | at most 150 µV rms | | open | |
| noise_stretch (model) | not built | at most 80 µV rms | | stretch | |
| inl at 12 bits (model) | not built | at most 1 LSB | | open | |
| agreement of model and transistors at tt | not built | at most 0.05 % | | open | |
| logic_failures and logic_checks | not built | 0 failures, at least 100 checks | | open | |
| setup_slack, hold_slack, route_violations | not built | at least 0 ns, 0 violations | | open | |

These rows are the project's own, held at all five corners by the block benches:

| row | figure | limit | view | status |
|---|---|---|---|---|
| overdrive: wrong decisions with stage 3 driven into saturation and back | 0 at every corner | at most 0 | extracted comparator | met |
| timeout_enable: time left before the rising edge once the 48-unit plate has settled, VALID held low | 3.52 ns at ss -20 C | at least 0 ns | schematic | met |
| valid_enable: EN from the timeout minus EN from a decision 16 ns after the falling edge | 7.51 ns at ff -20 C | at least 5 ns | schematic | met |
| enable_off: EN fully off after the rising clock edge | 0.50 ns at ss -20 C | at most 1 ns | schematic | met |
| break_before_make: reference switches off before the input switch conducts | 0.59 ns at ff 100 C | at least 0 ns | schematic | met |
| sampling_settle: 8 sampling cycles after a full-scale step through 10 kΩ | 53.6 µV at ss 100 C | at most 110 µV | schematic | met |

The controller's own Icarus benches (`make rtl-test`) pass with 53,820 checks over 29 frames, 3,936 reset checks and 867 checks of the d_cosim bit order. They check the frame timing, the SAR, the window and the saturation of CODE at both ends (design review DR4).

The block benches were also run outside CI at three crossed corners (fast transistors at 100 C and 1.7 V, slow transistors with low resistors and capacitors, fast transistors with high resistors and capacitors). The results are in `doc/crossed_corners.md`.

## Simulation time

`make test` measures the first frame after reset, which samples for 12 cycles. One conversion, `signoff sim signoff/eurza.toml convert --corner tt_27C_1v80 --at vin=0.05`, takes 3 min 50 s of CPU on one core, and 3 min 56 s at ss_m20C_1v70, the slowest corner, each measured with no other simulation running. That is over the design review's 3-minute target (DR13), and stands in `signoff/pending`. A trim search takes 12.6 s of CPU a sample at tt and 13.6 s at ss_m20C_1v70 on the extracted comparator, over the 10 s target, and also stands in `signoff/pending`.

The whole of `.ci/run` on a clean clone with an empty HOME, at commit bdc6f57, took 109 min 28 s of CPU (user time) and 14 min 46 s of wall time on 8 cores. It ended with SIGNOFF PASS on `signoff/comparator.toml` and SIGNOFF OPEN on `signoff/eurza.toml`, whose only failing items are the rows in `signoff/pending`. The trim search there found no code more than half a step off the ramp in any of its 150 samples.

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

In every cycle the comparator strobes on the falling clock edge. While CLK is low the phase generator raises its enable once the comparator has decided, or 24 to 33 ns after the falling edge if it has not, and gates it with D into ENHI and ENLO. Each segment selector then latches HI when the decision is 1 and LO when it is 0, so a cycle whose decision is late still moves the plates to the level that the controller counts. CLK closes ENHI and ENLO 0.3 to 0.5 ns after its rising edge. The controller never sits between the decision and the plates. In the SAR it presents the two possible next trials as LO and HI, and in the fine cycles the window edges k-1 and k+2. Node 1 floats while the plates move (design review DR1).

At the start of sampling the selectors' reference switches follow RST, and the input switches follow SMP through a delay inverter, so every reference switch of a plate is off before its input switch conducts.

The first-cut decimator counts the 128 decisions and adds a term for the last SAR trial: FINE is 9 times the count plus 128 for each coarse step that the last trial lies above k-1 (one or two). CODE is (k-1)·512 + FINE, computed signed and saturated to 0..16383, with OVER set when it saturated. The weighted 128-tap decimator comes with the real-number model.

## Comparator

Three resistor-loaded preamplifier stages on res_high_po drive a StrongARM latch and its SR latch. Stage 1 runs at 56 µA with a 32 µm² input pair, stage 2 at 24 µA and stage 3 at 16 µA, so every stage settles within the 62.5 ns high phase at every corner. Stages 1 and 2 are equalized while VALID is high. The 4-bit trim steers binary units of current from the bias between the loads of stage 1, about 1.1 to 1.35 mV a step over the corners, and TRIM 8 is mid code. Each of its 16 current units is its own device, so every unit has its own mismatch.

`layout/comparator.tcl` draws the comparator in Magic from the kit's device generators. Stage 1's input pair is a common-centroid quad with dummies and interleaved loads, every stage is mirrored about one axis, the latch is symmetric and the trim units form one common-centroid array. The comparator covers about 7,400 µm².

![Comparator layout](doc/comparator_layout.png)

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

You need the machine's EDA tools on PATH (ngspice 45 with XSPICE, KLU and d_cosim, xschem, Magic, Netgen, KLayout, Verilator, Icarus Verilog, Yosys), the sky130A PDK under `PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run` prints a verdict as its last line, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | netlists the xschem leaf cells into `build/xschem/`, builds the controller's d_cosim library in `build/rtl/` and draws the comparator into `build/layout/comparator.gds` |
| `make typ` | converts the five typical inputs and prints coarse code, fine result and final code for each |
| `make corners` | converts 0.4503 V and 0.87 V at all five corners, runs the comparator's fixed-seed mismatch set and the block benches (decide, overdrive, phase, sampling) |
| `make layout lvs drc` | draws the comparator in Magic, then runs signoff's LVS with extraction and its DRC on `signoff/comparator.toml` |
| `make layout-png` | redraws `doc/comparator_layout.png` from the layout (needs the klayout Python module, as in `$PYTHON_EXE`) |
| `make crossed` | runs the block benches, the trim search and two conversions at the crossed corners of `crossed/crossed.toml`, outside CI |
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
| `layout/` | the comparator's Magic script and the script that draws its picture |
| `rtl/` | the controller and its d_cosim wrapper |
| `bench/` | ngspice decks and command benches: convert, decide, overdrive, trim, phase, sampling |
| `signoff/` | the locked limits, the two configurations, and `pending`, the list of what is not met or not built yet |
| `crossed/` | the configuration of the crossed corners, run by `make crossed` |
| `tests/` | unit tests of the measurement code, RTL benches and the planted faults |
| `doc/` | the design review table, the design failure notes, the crossed-corner results and the layout picture |
