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

Every figure below comes from `make test`, which runs `signoff run` on `signoff/eurza.toml` and `signoff/comparator.toml` in a clean clone, at commit 012e0e5. The comparator is simulated from its extracted layout (`parasitics = "c"`) in both configurations. The phase generator, input switches, segment selectors and capacitor network are still schematics with estimated wire loads, so signoff marks the conversion and front-end rows "met on the schematic". The model rows take their parameters from the same netlists at the same corner. The conversion rows are worst cases over the listed inputs and corners, the trim rows over 30 fixed-seed mismatch samples at each of the five corners, and the INL and `noise_corners` rows over two mismatch samples at each corner.

| row | figure | limit | view | status | margin |
|---|---|---|---|---|---|
| window_typical: input inside the chosen window, five inputs at tt | 1.005 coarse LSB at 0.4503 V | at least 0.25 | extracted comparator, schematic front end | met | 0.755 LSB |
| error_typical: final code against ideal, five inputs at tt | 0.0129 % of full scale (2.1 codes) at 0.05 V | at most 0.5 % | extracted comparator, schematic front end | met | 0.487 % |
| window_corners: 0.4503 V and 0.87 V at all five corners | 1.005 coarse LSB, 0.4503 V at every corner | at least 0.25 | extracted comparator, schematic front end | met | 0.755 LSB |
| error_corners: 0.4503 V and 0.87 V at all five corners | 0.0077 % of full scale (1.3 codes) at ff 100 C, 0.4503 V | at most 0.5 % | extracted comparator, schematic front end | met | 0.492 % |
| power at tt, supply, reference and input | 227 µW at 0.05 V (the controller, in d_cosim, draws nothing here) | at most 400 µW | extracted comparator, schematic front end | met | 173 µW |
| trimmed_offset, best code per sample | 0.69 mV at ff 100 C, sample 12 | at most 1 mV | extracted comparator | met | 0.31 mV |
| trim_range, sigma of untrimmed offset over reach | 0.107 at ss -20 C | at most 0.25 | extracted comparator | met | 0.143 |
| decision_time at 1 mV overdrive from the filter capacitor | 1.78 ns at ss 100 C, in both configurations | at most 15 ns | extracted comparator | met | 13.2 ns |
| noise at ss 100 C, estimated from .noise | 130.9 µV rms, 95 % upper bound 131.8 µV | at most 150 µV rms | model | met | 19.1 µV |
| noise_stretch | 130.9 µV rms | at most 80 µV rms | model | missed, stretch (gates nothing) | |
| inl at 12 bits, two mismatch samples at each corner | 0.866 LSB at ff 100 C, sample 1 | at most 1 LSB | model | met | 0.134 LSB |
| agreement of model and transistors at tt, five inputs | 0.0061 % of full scale (1 code) | at most 0.05 % | model against extracted comparator, schematic front end | met | 0.044 % |
| logic_failures and logic_checks | 0 failures in 9,868 checks | 0 failures, at least 100 checks | RTL and model in Icarus | met | |
| setup_slack and hold_slack, slow and fast corners, 5 % derate | 20.10 ns and 0.094 ns | at least 0 ns | routed controller | met | |
| route_violations: routing DRC, antennas, unrouted nets | 0 | 0 | routed controller | met | |
| comparator DRC and LVS | no DRC error in either deck, LVS match | zero errors, a match | layout | met | |

These rows are the project's own, held at all five corners by the block benches and the model:

| row | figure | limit | view | status |
|---|---|---|---|---|
| noise_corners: noise at all five corners, two mismatch samples each, 16,000 conversions a run | 141.0 µV at ff 100 C, sample 1 (95 % upper bound 142.3 µV); 116.0 µV at best | at most 150 µV | model | met |
| trim_held: offset with the code a tester picks at 27 C and 1.8 V, read at the corner | 0.72 mV at ff 100 C, sample 14 | at most 1 mV | extracted comparator | met |
| overdrive: wrong decisions with stage 3 driven into saturation and back | 0 at every corner | at most 0 | extracted comparator | met |
| timeout_enable: time left before the rising edge once the 48-unit plate has settled, VALID held low | 3.72 ns at ss -20 C | at least 0 ns | schematic | met |
| valid_enable: EN from the timeout minus EN from a decision 16 ns after the falling edge | 7.46 ns at ff -20 C | at least 5 ns | schematic | met |
| enable_off: EN fully off after the rising clock edge | 0.50 ns at ss -20 C | at most 1 ns | schematic | met |
| break_before_make: reference switches off before the input switch conducts | 0.59 ns at ff 100 C | at least 0 ns | schematic | met |
| sampling_settle: 8 sampling cycles after a full-scale step through 10 kΩ | 53.7 µV at ss 100 C | at most 110 µV | schematic | met |

No sample of the 150 exceeds 1 mV in `trim_held`, so at 95 % confidence at most 2.0 % of parts would (9.5 % for one corner's 30 samples).

signoff's faults check applies each planted fault to a copy of the project and reruns the row it names. Every fault was caught.

| fault | slip | caught by |
|---|---|---|
| `enable_timeout_early` | the phase generator's timer resistor drawn at a tenth of its length | `valid_enable`, 0 ns at every corner |
| `feedforward_to_ground` | the feedforward units of C3 labelled VSS in place of node 2 | `noise`, 297.0 µV rms on the model |
| `fine_window_late` | the controller weighs the fine decisions from one cycle late | `logic_failures`, 17 |
| `quad_drains_crossed` (layout) | a quarter of each preamplifier stage's input quad strapped to the wrong output track | LVS on `signoff/comparator.toml` |

The controller's Icarus benches (`make rtl-test`) and the logic bench check the frame timing, the SAR, the window, the four modes, a mode change and a reset in mid-frame, the ROM arithmetic and the saturation of CODE at both ends (design review DR4).

The block benches were also run outside CI at three crossed corners (fast transistors at 100 C and 1.7 V, slow transistors with low resistors and capacitors, fast transistors with high resistors and capacitors), before the loop was resized and the input switches were added. The results are in `doc/crossed_corners.md`.

## Simulation time

`make test` measures the first frame after reset, which samples for 12 cycles. One conversion, `signoff sim signoff/eurza.toml convert --corner tt_27C_1v80 --at vin=0.05`, takes 53 s of CPU on one core, measured with one other simulation running. XSPICE cuts ngspice's truncation tolerance from 7 to 1 for the whole circuit once d_cosim is in it, and the conversion decks set `xtrtol=7` to restore the default, which cut the same conversion from 121 s on the same machine. A trim sample takes 3.6 s of CPU at tt and 5.0 s at ss_m20C_1v70, where it includes the search at 27 C. A run of the model bench takes 22 to 60 s of CPU, most of it in its block simulations, and the controller's flow 3 min 29 s.

The whole of `.ci/run` on a clean clone with an empty HOME, at commit 5bae120, took 83 min 3 s of CPU (user time) and 16 min 11 s of wall time on 8 cores, against the 150 CPU-minutes that let CI land within 120 minutes on a 2-core machine up to 1.5 times slower. It ended with SIGNOFF PASS on both `signoff/comparator.toml` and `signoff/eurza.toml`, with the same figures as the run at commit 012e0e5 that this README cites. That run took 54 min 4 s of CPU and 11 min 15 s of wall time; no bench, circuit or input changed between the two, so the difference lies in the machine.

## Feedback levels through the coarse array

The specification names a two-capacitor serial feedback DAC. Eurza does not use one. The feedback levels k-1 and k+2 are applied through the bottom plates of C1 itself, which move in one step while node 1 floats. A serial DAC's LSB-first algorithm needs a charge and a share phase for each of its six bits, so twelve sub-phases in every 125 ns cycle. Those would need a self-timed sequencer, a timing block outside the specified block list whose delays vary two to three times across the corners. They would also triple the switching events that every transistor conversion simulates, and the DAC's own input path would add a kT/C sample every cycle. The 80 fF units of C1, which the specification sizes for 12-bit matching, carry the linearity of the feedback directly.

## How a conversion runs

| cycles | phase | what happens |
|---|---|---|
| 0-7 | sample | C1 bottom plates on VINP/VINN (overrange segments on VCM), top plates of nodes 1 to 3 on VREFP |
| 8-12 | SAR | top plates released first, nodes 1 and 3 joined while node 2 keeps its reset level, one bit a cycle |
| 13 | handoff | chain opened while CLK is high, plates move to k-1 or k+2 while CLK is low |
| 14-141 | fine | 128 loop cycles |
| 142-143 | output | CODE, COARSE and FINE updated, DONE pulsed |

In every cycle the comparator strobes on the falling clock edge. While CLK is low the phase generator raises its enable once the comparator has decided, or 24 to 33 ns after the falling edge if it has not, and gates it with D into ENHI and ENLO. Each segment selector then latches HI when the decision is 1 and LO when it is 0, so a cycle whose decision is late still moves the plates to the level that the controller counts. CLK closes ENHI and ENLO 0.3 to 0.5 ns after its rising edge. The controller never sits between the decision and the plates. In the SAR it presents the two possible next trials as LO and HI, and in the fine cycles the window edges k-1 and k+2. Node 1 floats while the plates move (design review DR1).

During sampling and the SAR the chain switch joins node 3 to node 1 alone, node 2 has its own reset switch on RST, and P1 stays open, so the SAR's residue lands on nodes 1 and 3 only and node 2 starts the fine cycles at rest (DR43). P2 keeps Cr2 on node 2 and Cr3 on node 3 until the handoff.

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

A tester trims once, at room temperature, while the trim step moves from 1.08 to 1.35 mV over the corners (DR36). The `trim` bench therefore also finds, in each sample, the code that a short search at 27 C and 1.8 V picks, and reads that code's offset at the corner's own temperature and supply in the same ngspice session (`offset_held_mv`, row `trim_held`). At ff_100C_1v90, the corner furthest from 27 C in step, the worst sample keeps 0.72 mV with the tester's code against 0.69 mV with its own best code, and in 8 of the 150 samples the tester's code differs from the corner's best by one code. The trim search bisects only codes 0, 8 and 15, the best code and the tester's code with their neighbours, so the plot in the datasheet shows those codes alone.

`make short` converts in MODE 01 on transistors at tt (extracted comparator, schematic front end): at TRIM 0, 8 and 15 with 0 V on the pins, and at TRIM 8 with +0.87 V and -0.87 V on the pins through 10 kΩ.

| TRIM | pins | FINE | CODE | ones of 128 | mean pin current while sampling |
|---|---|---|---|---|---|
| 0 | 0 V | 349 | 8029 | 26 | 0.11 nA |
| 8 | 0 V | 512 | 8192 | 42 | 0.11 nA |
| 15 | 0 V | 655 | 8335 | 59 | 0.11 nA |
| 8 | +0.87 V | 512 | 8192 | 42 | 7.0 nA |
| 8 | -0.87 V | 512 | 8192 | 42 | 7.2 nA |

FINE rises with TRIM (DR5) and does not move with the voltage on the pins (DR16). These runs were made with the resized loop and its ROM, outside CI, and took 5 min 18 s of CPU for the six conversions.

## Real-number model

`model/eurza_model.sv` solves the charge equations of each side of the loop in every phase: top-plate sampling on C1's segments, the SAR on two groups (nodes 1 and 3 with Cr3, and node 2 with Cr2, coupled by C3F), the handoff, and each fine cycle's two phases on C1, Cr2, C2, Cr3 and C3 with its feedforward units, with the feedback levels applied through C1's bottom plates while node 1 floats. The comparator is a threshold at node 3 with an offset and noise. The model instantiates the controller RTL itself, so the model and the logic bench exercise the logic that ships.

The `model` bench (`bench/model.py`) makes the model's parameters at the corner and mismatch sample of its run:

- the loop capacitances through the real switches, selectors and extracted comparator, by AC probe currents, with node 3 measured in a transient in which the latch has decided and stages 1 and 2 are equalized, the state that node 3 is in while P2 joins Cr3 to it (DR31);
- Cr2 as node 1 sees it through P1, solved from two opposite plate steps under Gear integration. P1's channel charge grows with the node voltage and part of it lands on Cr2, so node 1 gives up 1.6 to 2.1 % more charge than Cr2's AC capacitance. The bench fails when a sharing step's change between two runs departs from the charge equations by more than 0.5 % of its two steps (DR32);
- kT/C of the reset of both groups, of JN's opening between nodes 1 and 3 and of each Cr opening, from `.noise`;
- the comparator's noise from `.noise` integrated from 1 Hz, split by its autocorrelation at the strobe instants into a part held for the frame, three first-order parts with corners at 10 kHz, 100 kHz and 1 MHz, and a part drawn at each decision (DR28). The run fails if a poly resistor group makes no noise;
- the comparator threshold at TRIM 7, 8 and 9 by bisection.

It writes them to `params.txt` in the run folder and then runs the model:

- a sampled run gives `inl_lsb12`, a ramp over every 14-bit code with each point at a seeded place within its code, each code judged against the ideal quantizer's code for the same input before the best-fit line (DR30, DR42), with the fine part (the same corner without mismatch) and the mismatch part printed apart. It also gives `noise_sampled_uv`, the noise over 16,000 conversions, for the `noise_corners` row;
- an unsampled run gives `noise_uv`, the rms of 2,000 seeded conversions at each of 16 inputs across one coarse step, each about its own input's mean, with its 95 % upper bound and each input's rms (DR29, DR40). Each source's part is the total less the run without it, on paired draws (DR41), and the shared part is what no single source holds, the code's own quantization error spread by the noise. It is an estimate from `.noise`, because ngspice has no periodic noise analysis;
- a run with an input converts it on transistors too, with the same netlist and corner, and prints `agreement_pct_fs`.

In `make test` (commit 012e0e5) the model bench printed these figures, on parameters extracted from the schematic front end and the extracted comparator at each corner.

| figure | tt_27C_1v80 | ss_100C_1v70 | ss_m20C_1v70 | ff_100C_1v90 | ff_m20C_1v90 |
|---|---|---|---|---|---|
| INL, samples 1 and 2 (LSB) | 0.861, 0.810 | 0.857, 0.835 | 0.842, 0.814 | 0.866, 0.828 | 0.848, 0.808 |
| fine part (LSB) | 0.821, 0.789 | 0.816, 0.800 | 0.833, 0.784 | 0.824, 0.806 | 0.841, 0.790 |
| mismatch part (LSB) | 0.108, 0.059 | 0.099, 0.068 | 0.113, 0.061 | 0.097, 0.070 | 0.098, 0.069 |
| noise, samples 1 and 2 (µV rms) | 125.8, 125.5 | 130.5, 129.5 | 116.0, 116.1 | 141.0, 139.4 | 123.8, 124.2 |

At ss_100C_1v70 the noise row reads 130.9 µV (95 % upper bound 131.8 µV, the 16 inputs from 119.4 to 139.4 µV). Its parts are 46.8 µV from the two resets, 11.4 µV from JN's opening, 53.0 µV from the Cr2 openings, 59.9 µV from the Cr3 openings, 68.3 µV from the comparator and 61.3 µV shared. The comparator is 65.2 µV at node 3 from 1 Hz (62.2 µV from 10 kHz), of which 15.9 µV holds for the frame and 56.2 µV is drawn at each decision. The poly resistors of the comparator make 4.7 % of its output noise power there. `doc/loop_sizing.md` gives the parts at every corner.

| input (V) | transistor CODE | model CODE | ideal |
|---|---|---|---|
| -0.87 | 272 | 273 | 273.1 |
| -0.3141 | 5331 | 5332 | 5333.0 |
| 0.05 | 8645 | 8645 | 8647.1 |
| 0.4503 | 12291 | 12291 | 12290.9 |
| 0.87 | 16112 | 16111 | 16110.9 |

`make sensitive` finds the two inputs whose model codes move most when Cr2 through P1 changes by 2 %, summed over the five corners, converts them on transistors at every corner with the model bench, and compares each with the model of the same netlist and corner (DR34). It runs outside CI. The inputs were -0.8378 V and -0.6652 V. On the resized loop the transistor codes lie within 2 codes of the model's at every corner, which meets the aim of 2 codes, and within 2 codes of ideal. The whole target took 19 min 25 s of CPU and 7 min 44 s of wall time.

| corner | -0.8378 V, transistor / model | -0.6652 V, transistor / model |
|---|---|---|
| tt_27C_1v80 | 567 / 567 | 2135 / 2135 |
| ss_100C_1v70 | 566 / 567 | 2137 / 2135 |
| ss_m20C_1v70 | 565 / 567 | 2135 / 2135 |
| ff_100C_1v90 | 567 / 567 | 2138 / 2137 |
| ff_m20C_1v90 | 565 / 567 | 2137 / 2135 |

The ideal codes are 566.2 and 2137.2. A transistor conversion whose node 3 passes within a few tens of µV of the threshold in some cycle can take another, equivalent decision path and move by several codes: at 0.05 V the model bench's transistor codes were 8645 at tt and ss_m20C_1v70, 8648 at ff_100C_1v90, 8637 at ff_m20C_1v90 and 8656 at ss_100C_1v70, against the model's 8645 and the ideal 8647.1. At ff_m20C_1v90 the conversion reads 8646 with the truncation tolerance that XSPICE sets, so that case is the simulator's error. The agreement row holds only at tt, where all five inputs agree within 1 code.

`make inl-yield` draws C1's 102 units a side in the model, 100 fixed-seed draws each at tt_27C_1v80 and at the corner with the worst INL without mismatch, from the kit's MIM mismatch coefficient (0.0743 % a unit) on that corner's extracted capacitances (DR35). It first checks that sigma against the two extracted mismatch samples at tt, whose 32 segment deviations read 0.76 times the kit's sigma rms. It runs outside CI. The worst corner without mismatch was ss_100C_1v70 (0.764 LSB). The target took 15 min 56 s of CPU and 6 min 18 s of wall time.

| corner | without mismatch | median | 95th percentile | worst | draws over 1 LSB |
|---|---|---|---|---|---|
| tt_27C_1v80 | 0.757 | 0.808 | 0.992 | 1.040 | 4 of 100 |
| ss_100C_1v70 | 0.764 | 0.815 | 1.005 | 1.038 | 6 of 100 |

The plan asks for a 95th percentile of at most 1 LSB at both corners. It is met at tt and missed by 0.005 LSB at ss_100C_1v70, where 6 of the 100 draws exceed 1 LSB (`signoff/pending`: `inl_yield`). The two samples of the `inl` row happen to lie near the median.

The loop sizes, the handoff and the ROM were chosen on the model, and `doc/loop_sizing.md` gives the sweep. C2 is 40 units and C3 36 with 7 on node 2, Cr2 one unit and Cr3 two, in 181 units a side. With node 2 out of the SAR and these sizes the noise at ss_100C_1v70 fell from 148.7 µV to 130.9 µV on the same model, and at ff_100C_1v90 from 162.1 µV to 141.3 µV. The plan's aim of 120 µV and 0.8 LSB at every corner is not reached, and `doc/loop_sizing.md` shows why (`signoff/pending`: `noise_margin`, `inl_margin`). `make rom` extracts the loop parameters at the five corners with the same bench (`model/rom.toml`) and fits the 128 weights and the two base terms by least squares on noisy model conversions, each corner spread over ±4 % of Cr2, Cr3 and C3 apart with its own C1 mismatch draws.

## Controller flow

`flow/flow.py` runs the controller with its ROM through the kit's stock OpenROAD flow on sky130_fd_sc_hd (`make flow`, and the `flow` bench in CI). The flow repairs timing at ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate, and `flow/timing.tcl` times the routed design at each of them on its own, with the routed parasitics. Detailed routing reuses global routing's pin access, and the cells are padded by two sites in global placement and one in detailed placement, which halved the router's time.

The phase generator closes the selectors' enables 0.31 to 0.50 ns after the rising clock edge over the five corners (the `enable_off` row). `flow/constraint.sdc` therefore holds LO, HI, JOIN, SAMPLE, LOOP and SHORT for at least 1.0 ns after the edge with a minimum output delay, and the flow inserts hold buffers to meet it (DR15). The flow script checks that the d_cosim delay of the transistor benches (1 ns) is no longer than the routed controller's earliest selector output.

In `make test` (commit 012e0e5) the routed controller had 20.10 ns of setup slack (ss_100C_1v60) and 0.094 ns of hold slack (ff_n40C_1v95), with no routing DRC violation, antenna violation or unrouted net. Its earliest selector control changes 1.447 ns after the clock edge at the fast corner. The controller draws 110 µW at tt_025C_1v80 by `report_power` with the flow's default switching activity, so the converter draws about 337 µW with the 227 µW of the analog side, under the 400 µW of the power row, which counts the analog side alone. The plan's 70 µW for the logic is exceeded (`signoff/pending`: `controller_power`).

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
| `make sensitive` | converts the model's two inputs most sensitive to the P1 transfer on transistors at every corner and compares them with the model, outside CI |
| `make inl-yield` | the model's INL over 100 drawn C1 mismatches at tt and at the worst corner, outside CI |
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
| `model/` | the real-number model, its runner, the ROM fit, the sizing sweep, the search for the inputs most sensitive to the P1 transfer and the INL yield over mismatch draws |
| `flow/` | the OpenROAD flow script, its configuration, constraints and timing script |
| `bench/` | ngspice decks and command benches: convert, decide, overdrive, trim, phase, sampling, short, model, logic |
| `signoff/` | the locked limits, the two configurations, and `pending`, the list of what is not met yet |
| `crossed/` | the configuration of the crossed corners, run by `make crossed` |
| `tests/` | unit tests of the measurement code, RTL benches, the logic bench, test inputs and the planted faults |
| `doc/` | the datasheet and its generator, the design review table, the design failure notes, the loop sizing sweep, the crossed-corner results and the layout picture |
