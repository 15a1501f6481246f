# Eurza

Eurza is a 14-bit passive zoom ADC on SKY130 for on-chip test of an optical-link transceiver. It converts laser-bias sense voltages, photodiode monitor levels and supply taps at 55 kS/s over a ±0.9 V differential range, and a production tester drives it through a test port. A 5-bit SAR on the coarse capacitor array C1 chooses a zoom window [k-1, k+2], and a second-order passive switched-capacitor incremental loop with no op-amp resolves the residue in 128 cycles, whose decisions a 128-tap weighted decimator turns into the fine result. Each conversion is a 144-cycle frame of an 8 MHz clock. The datasheet is `doc/datasheet.md`.

```
 VINP/VINN ─TG─┐                       ┌─ Cr2 ─┐           ┌─ Cr3 ─┐
 VREFP/VREFN ─TG┤ C1: 102 x 80 fF       │       │           │       │
 VCM ─TG───────┤ bottom plates ─► node1 ┴──► node2 (C2) ──────┴──► node3 (C3) ─► preamp x3 ─► StrongARM ─► D
               └── segment selectors ◄── LO / HI ◄── controller        ENHI / ENLO ◄── phase generator ◄──┘
 bias (res_high_po reference) ─► preamp tails, trim DAC (TRIM[3:0] on stage 1)
 CLK ─► controller (SystemVerilog in d_cosim) ─► phase generator and selectors (transistors)
```

## Results

Every figure below comes from `make test`, which runs `signoff run` on `signoff/eurza.toml` and `signoff/comparator.toml` in a clean clone. The comparator is simulated from its extracted layout (`parasitics = "c"`) in both configurations. The phase generator, input switches, segment selectors and capacitor network are still schematics with estimated wire loads, so signoff marks the conversion and front-end rows "met on the schematic". The model rows take their parameters from the same netlists at the same corner. The conversion rows are worst cases over the listed inputs and corners, the trim rows over 30 fixed-seed mismatch samples at each of the five corners, and the INL row over two mismatch samples at each corner.

| row | figure | limit | view | status | margin |
|---|---|---|---|---|---|
| window_typical: input inside the chosen window, five inputs at tt | 1.005 coarse LSB at 0.4503 V | at least 0.25 | extracted comparator, schematic front end | met | 0.755 LSB |
| error_typical: final code against ideal, five inputs at tt | 0.0068 % of full scale (1.1 codes) at 0.05 V | at most 0.5 % | extracted comparator, schematic front end | met | 0.493 % |
| window_corners: 0.4503 V and 0.87 V at all five corners | 1.005 coarse LSB, 0.4503 V at every corner | at least 0.25 | extracted comparator, schematic front end | met | 0.755 LSB |
| error_corners: 0.4503 V and 0.87 V at all five corners | 0.0077 % of full scale (1.3 codes) at ff 100 C, 0.4503 V | at most 0.5 % | extracted comparator, schematic front end | met | 0.492 % |
| power at tt, supply, reference and input | 230 µW at 0.05 V (the controller, in d_cosim, draws nothing here) | at most 400 µW | extracted comparator, schematic front end | met | 170 µW |
| trimmed_offset, best code per sample | 0.69 mV at ff 100 C, sample 12 | at most 1 mV | extracted comparator | met | 0.31 mV |
| trim_range, sigma of untrimmed offset over reach | 0.108 at ss -20 C | at most 0.25 | extracted comparator | met | 0.142 |
| decision_time at 1 mV overdrive from the filter capacitor | 1.78 ns at ss 100 C, in both configurations | at most 15 ns | extracted comparator | met | 13.2 ns |
| noise at ss 100 C, estimated from .noise | 138.9 µV rms | at most 150 µV rms | model | met | 11.1 µV |
| noise_stretch | 138.9 µV rms | at most 80 µV rms | model | missed, stretch (gates nothing) | |
| inl at 12 bits, two mismatch samples at each corner | 0.688 LSB at tt, sample 2 | at most 1 LSB | model | met | 0.312 LSB |
| agreement of model and transistors at tt, five inputs | 0.0122 % of full scale (2 codes) at 0.4503 V | at most 0.05 % | model against extracted comparator, schematic front end | met | 0.038 % |
| logic_failures and logic_checks | 0 failures in 9,868 checks | 0 failures, at least 100 checks | RTL and model in Icarus | met | |
| setup_slack and hold_slack, slow and fast corners, 5 % derate | 19.93 ns and 0.091 ns | at least 0 ns | routed controller | met | |
| route_violations: routing DRC, antennas, unrouted nets | 0 | 0 | routed controller | met | |
| comparator DRC and LVS | no DRC error in either deck, LVS match | zero errors, a match | layout | met | |

These rows are the project's own, held at all five corners by the block benches:

| row | figure | limit | view | status |
|---|---|---|---|---|
| overdrive: wrong decisions with stage 3 driven into saturation and back | 0 at every corner | at most 0 | extracted comparator | met |
| timeout_enable: time left before the rising edge once the 48-unit plate has settled, VALID held low | 3.52 ns at ss -20 C | at least 0 ns | schematic | met |
| valid_enable: EN from the timeout minus EN from a decision 16 ns after the falling edge | 7.50 ns at ff -20 C | at least 5 ns | schematic | met |
| enable_off: EN fully off after the rising clock edge | 0.50 ns at ss -20 C | at most 1 ns | schematic | met |
| break_before_make: reference switches off before the input switch conducts | 0.59 ns at ff 100 C | at least 0 ns | schematic | met |
| sampling_settle: 8 sampling cycles after a full-scale step through 10 kΩ | 53.4 µV at ss 100 C | at most 110 µV | schematic | met |

signoff's faults check applies each planted fault to a copy of the project and reruns the row it names. Every fault was caught.

| fault | slip | caught by |
|---|---|---|
| `enable_timeout_early` | the phase generator's timer resistor drawn at a tenth of its length | `valid_enable`, 0 ns at every corner |
| `feedforward_to_ground` | the feedforward units of C3 labelled VSS in place of node 2 | `noise`, 358.6 µV rms on the model |
| `fine_window_late` | the controller weighs the fine decisions from one cycle late | `logic_failures`, 15 |
| `quad_drains_crossed` (layout) | a quarter of each preamplifier stage's input quad strapped to the wrong output track | LVS on `signoff/comparator.toml` |

The controller's Icarus benches (`make rtl-test`) and the logic bench check the frame timing, the SAR, the window, the four modes, a mode change and a reset in mid-frame, the ROM arithmetic and the saturation of CODE at both ends (design review DR4).

The block benches were also run outside CI at three crossed corners (fast transistors at 100 C and 1.7 V, slow transistors with low resistors and capacitors, fast transistors with high resistors and capacitors), before the loop was resized and the input switches were added. The results are in `doc/crossed_corners.md`.

## Simulation time

`make test` measures the first frame after reset, which samples for 12 cycles. One conversion, `signoff sim signoff/eurza.toml convert --corner tt_27C_1v80 --at vin=0.05`, takes 5 min 7 s of CPU on one core with the input switches and the resized loop, measured with one or two other simulations running. Before those changes it took 3 min 50 s on a quiet machine. Either is over the design review's 3-minute target (DR13), which stands in `signoff/pending`. A trim search takes 12.6 s of CPU a sample at tt and 13.6 s at ss_m20C_1v70 on the extracted comparator, over the 10 s target, and also stands in `signoff/pending`. One run of the model bench without a transistor conversion takes about 40 s of CPU, most of it in its own block simulations and the model's Verilator build, and the controller's flow about 12 min.

The whole of `.ci/run` on a clean clone with an empty HOME, at commit bca866a, took 167 min 13 s of CPU (user time) and 28 min 38 s of wall time on 8 cores, under the design review's 180 CPU-minutes. Earlier runs at d6873fb and ab505ff, with the same figures, took 169 min 23 s and 156 min 45 s of CPU. It ended with SIGNOFF PASS on both `signoff/comparator.toml` and `signoff/eurza.toml`.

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

The decimator weights the 128 decisions with a ROM: FINE is the sum of the weights of the decisions that are 1, plus a base term for the last SAR trial (one or two coarse steps above k-1), in 1/64 of a 14-bit LSB and rounded. CODE is (k-1)·512 + FINE, computed signed and saturated to 0..16383, with OVER set when it saturated. The weights are in `rtl/eurza_weights.sv`, which `make rom` writes (see "Real-number model" below). The passive stages leak, so a plain count of ones would leave 1 to 3 mV of error across the window.

## Tester modes

MODE and TRIM are latched at the start of each frame.

| MODE[1:0] | mode | behaviour |
|---|---|---|
| 00 | normal | full conversion; BIT and BIT_VALID carry the 128 decisions |
| 01 | input short | the controller raises SHORT for the whole frame; series switches cut VINP and VINN off and C1 samples VCM on both sides; the SAR is skipped with k = 16 and the plates stay on level 17; decisions on BIT and BIT_VALID |
| 10 | raw bitstream | a normal conversion with CODE, OVER, COARSE and FINE held, so a tester reads only BIT |
| 11 | coarse only | SAR only, no fine cycles and no BIT_VALID; CODE = k·512 + 256 and FINE reads 768 |

In input short the pins still carry live sense voltages, so the input switches are in series between the pins and the selectors and open in this mode (design review DR16). A shorted input sits at FINE = 512 with k = 16. To trim the comparator, the tester converts in MODE 01 at each TRIM code, weights the 128 BIT values with the ROM's weights exactly as the controller does, and picks the TRIM whose result is nearest FINE = 512 (DR10). A plain count of ones would not do, because the feedback toggles between levels 15 and 18.

`make short` converts in MODE 01 on transistors at tt (extracted comparator, schematic front end): at TRIM 0, 8 and 15 with 0 V on the pins, and at TRIM 8 with +0.87 V and -0.87 V on the pins through 10 kΩ.

| TRIM | pins | FINE | CODE | ones of 128 | mean pin current while sampling |
|---|---|---|---|---|---|
| 0 | 0 V | 345 | 8025 | 24 | 0.12 nA |
| 8 | 0 V | 511 | 8191 | 42 | 0.12 nA |
| 15 | 0 V | 658 | 8338 | 60 | 0.12 nA |
| 8 | +0.87 V | 511 | 8191 | 42 | 7.1 nA |
| 8 | -0.87 V | 511 | 8191 | 42 | 7.3 nA |

FINE rises with TRIM (DR5) and does not move with the voltage on the pins (DR16). These runs were made with the ROM of commit d6873fb, outside CI, and took 19 min of CPU for the six conversions.

## Real-number model

`model/eurza_model.sv` solves the charge equations of each side of the loop in every phase: top-plate sampling on C1's segments, the joined SAR, the handoff, and each fine cycle's two phases on C1, Cr2, C2, Cr3 and C3 with its feedforward units, with the feedback levels applied through C1's bottom plates while node 1 floats. The comparator is a threshold at node 3 with an offset and Gaussian noise. The model instantiates the controller RTL itself, so the model and the logic bench exercise the logic that ships.

The `model` bench (`bench/model.py`) makes the model's parameters at the corner and mismatch sample of its run. It measures the loop capacitances through the real switches, selectors and extracted comparator by AC probe currents, the reset and Cr kT/C and the comparator's noise from `.noise`, and the comparator threshold at TRIM 7, 8 and 9 by bisection. It writes them to `params.txt` in the run folder and then runs the model:

- a sampled run gives `inl_lsb12`, an 8192-point ramp over ±0.9 V against its best-fit line, with the fine part (the same corner without mismatch) and the mismatch part printed apart;
- the run at ss_100C_1v70 gives `noise_uv`, the rms of 200 seeded conversions at each of 0.05 V and -0.3141 V, with the network reset, the Cr openings and the comparator printed apart; it is an estimate from `.noise`, because ngspice has no periodic noise analysis;
- a run with an input converts it on transistors too, with the same netlist and corner, and prints `agreement_pct_fs`.

In `make test` (commit bca866a) the model bench printed these figures. The loaded ratios at tt are Cr2/C1 0.0106, Cr2/C2 0.0192 and Cr3/C3 0.0395, and each side of node 3 carries 0.27 pF besides C3, most of it the comparator's input. The poly resistors of the comparator make 4.3 % (tt) to 5.1 % (ss 100 C) of its output noise.

| figure | tt_27C_1v80 | ss_100C_1v70 | ss_m20C_1v70 | ff_100C_1v90 | ff_m20C_1v90 |
|---|---|---|---|---|---|
| INL, samples 1 and 2 (LSB) | 0.676, 0.688 | 0.685, 0.666 | 0.666, 0.603 | 0.671, 0.617 | 0.647, 0.601 |
| fine part (LSB) | 0.425, 0.537 | 0.570, 0.558 | 0.410, 0.527 | 0.580, 0.561 | 0.610, 0.539 |
| mismatch part (LSB) | 0.178, 0.117 | 0.189, 0.118 | 0.188, 0.099 | 0.167, 0.119 | 0.193, 0.103 |

At ss_100C_1v70 the noise is 138.9 µV rms. With one source at a time it is 77.2 µV from the network reset, 145.1 µV from the two Cr openings and 79.7 µV from the comparator (61.8 µV at node 3). Each part also carries the code's own quantization spread, so the parts do not add up to the total in quadrature. The model estimates 151 µV at ff_100C_1v90, where the low MIM corner meets 100 C, which the noise row does not cover (design review DR25, `signoff/pending`).

| input (V) | transistor CODE | model CODE | ideal |
|---|---|---|---|
| -0.87 | 273 | 273 | 273.1 |
| -0.3141 | 5333 | 5333 | 5333.0 |
| 0.05 | 8646 | 8647 | 8647.1 |
| 0.4503 | 12291 | 12289 | 12290.9 |
| 0.87 | 16110 | 16110 | 16110.9 |

The model takes Cr2 and Cr3 from AC capacitances, while a transient through the real P1 switch shows node 1 giving up a few per cent more charge at most corners, and the INL is steep in this (DR24). The inputs at which the model's codes move most for such a change, -0.852 V and -0.8274 V, were also converted on transistors at three corners with `signoff sim signoff/eurza.toml model --corner ff_100C_1v90,ff_m20C_1v90,ss_100C_1v70 --at vin=-0.852,-0.8274 --samples 0`, outside CI. The transistor codes lie within 3 codes of the model's and within 2 codes of ideal.

| corner | -0.852 V, transistor / model | -0.8274 V, transistor / model |
|---|---|---|
| ff_100C_1v90 | 435 / 438 | 659 / 661 |
| ff_m20C_1v90 | 436 / 437 | 659 / 662 |
| ss_100C_1v70 | 436 / 438 | 662 / 661 |

The loop sizes were chosen on the model. The plan's C2 of 64 units and C3 of 16 with half of it on node 2 left 1.0 LSB of fine INL over a ±4 % spread of the Cr and C3 ratios, so C2 is 56 units and C3 24 with 5 of them on node 2, in the same 184 units a side. The sweep is in `doc/loop_sizing.md`. `make rom` extracts the loop parameters at the five corners with the same bench (`model/rom.toml`) and fits the 128 weights and the two base terms by least squares on noisy model conversions, each corner spread over ±4 % of Cr and C3 with its own C1 mismatch draws.

## Controller flow

`flow/flow.py` runs the controller with its ROM through the kit's stock OpenROAD flow on sky130_fd_sc_hd (`make flow`, and the `flow` bench in CI). The flow repairs timing at ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate, and `flow/timing.tcl` times the routed design at each of them on its own, with the routed parasitics.

The phase generator closes the selectors' enables 0.31 to 0.50 ns after the rising clock edge over the five corners (the `enable_off` row). `flow/constraint.sdc` therefore holds LO, HI, JOIN, SAMPLE, LOOP and SHORT for at least 1.0 ns after the edge with a minimum output delay, and the flow inserts hold buffers to meet it (DR15). The flow script checks that the d_cosim delay of the transistor benches (1 ns) is no longer than the routed controller's earliest selector output.

In `make test` (commit bca866a) the routed controller had 19.93 ns of setup slack (ss_100C_1v60) and 0.091 ns of hold slack (ff_n40C_1v95), with no routing DRC violation, antenna violation or unrouted net. Its earliest selector control changes 1.44 ns after the clock edge at the fast corner. The controller draws 144 µW at tt_025C_1v80 by `report_power` with the flow's default switching activity, so the converter draws about 374 µW with the 230 µW of the analog side, under the 400 µW of the power row, which counts the analog side alone. The plan's 70 µW for the logic is exceeded (`signoff/pending`: `controller_power`).

## Datasheet

`make datasheet` writes `doc/datasheet.md` and its plots from the last `signoff run` results in `build/signoff/`. `make test` runs it after signoff. It needs matplotlib, which `.ci/run` installs from the Python package index into `build/venv`, because the machine image has none.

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

## Using the repository

You need the machine's EDA tools on PATH (ngspice 45 with XSPICE, KLU and d_cosim, xschem, Magic, Netgen, KLayout, Verilator, Icarus Verilog, Yosys, OpenROAD), the sky130A PDK under `PDK_ROOT`, OpenROAD-flow-scripts under `FLOW_HOME` (default `/opt/orfs/flow`), and `signoff`, the project's sign-off command. `signoff run` prints a verdict as its last line, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | netlists the xschem leaf cells into `build/xschem/`, builds the controller's d_cosim library in `build/rtl/` and draws the comparator into `build/layout/comparator.gds` |
| `make typ` | converts the five typical inputs and prints coarse code, fine result and final code for each |
| `make corners` | converts 0.4503 V and 0.87 V at all five corners, runs the comparator's fixed-seed mismatch set and the block benches (decide, overdrive, phase, sampling) |
| `make layout lvs drc` | draws the comparator in Magic, then runs signoff's LVS with extraction and its DRC on `signoff/comparator.toml` |
| `make layout-png` | redraws `doc/comparator_layout.png` from the layout (needs the klayout Python module, as in `$PYTHON_EXE`) |
| `make crossed` | runs the block benches, the trim search and two conversions at the crossed corners of `crossed/crossed.toml`, outside CI |
| `make model` | runs the model bench at the corners and inputs of its rows: parameters from block simulations, the model's INL and noise, and the transistor conversions it is compared with |
| `make rom` | extracts the loop parameters at the five corners and refits the decimator ROM in `rtl/eurza_weights.sv` |
| `make model-sweep`, `make model-corners` | the loop sizing sweep of `doc/loop_sizing.md`, and the model at design-estimate corners, both outside CI |
| `make short` | converts in MODE 01 on transistors at TRIM 0, 8 and 15 and with ±0.87 V on the pins, outside CI |
| `make flow` | runs the controller through the OpenROAD flow and prints its slack, violations and power |
| `make datasheet` | regenerates `doc/datasheet.md` and its plots from the last signoff run |
| `make unit` | runs the measurement code's unit tests |
| `make rtl-test` | runs the controller's self-checking Icarus benches |
| `make test` | the test command: builds everything from source, runs both sets of tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` checks the tools, installs any missing Debian package that the build uses and matplotlib, and runs `make test`.

While you work on one block, run one bench at one corner, for example `signoff sim signoff/eurza.toml decide --corner tt_27C_1v80`.

## Files

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells: transmission_gate, input_short, segment_selector, capacitor_network, phase_generator, preamp_stage, trim_dac, strongarm_latch, bias |
| `netlist/` | `comparator.spice` and `eurza.spice`, which join the leaf cells and the controller |
| `layout/` | the comparator's Magic script and the script that draws its picture |
| `rtl/` | the controller, its generated weight ROM and its d_cosim wrapper |
| `model/` | the real-number model, its runner, the ROM fit and the sizing sweep |
| `flow/` | the OpenROAD flow script, its configuration, constraints and timing script |
| `bench/` | ngspice decks and command benches: convert, decide, overdrive, trim, phase, sampling, short, model, logic |
| `signoff/` | the locked limits, the two configurations, and `pending`, the list of what is not met yet |
| `crossed/` | the configuration of the crossed corners, run by `make crossed` |
| `tests/` | unit tests of the measurement code, RTL benches, the logic bench, test inputs and the planted faults |
| `doc/` | the datasheet and its generator, the design review table, the design failure notes, the loop sizing sweep, the crossed-corner results and the layout picture |
