# Loop sizing and the decimator ROM

The passive loop of Eurza is sized on the real-number model (`model/eurza_model.sv`), which solves the charge equations of both sides of the network every phase and runs the controller RTL with the ROM in `rtl/eurza_weights.sv`. C1 stays at 102 units a side because it is the coarse DAC. C2, C3, the share of C3 whose bottom plate sits on node 2 (C3F) and the two Cr capacitors share the rest of the 184 units a side, all from the same 80 fF cell.

Every figure on this page comes from the model with design-estimate parameters written by `model/design_params.py`, not from extracted or transistor-level parameters. Those estimates take the kit's MIM capacitance at each corner (80.9 fF a unit typical, 93.7 fF high, 68.5 fF low), 1.6 fF of bottom plate to substrate a unit, 0.21 pF of comparator input on node 3, the switch and wire loads of `netlist/eurza.spice`, kT/C of each switching event, and 73 µV of comparator noise at node 3. The ss corners use the high MIM corner and the ff corners the low one.

## Loop sizes

| capacitor | units a side | note |
|---|---|---|
| C1 | 102 | segments of 3, 6, 12, 24, 48, 3, 3 and 3 units |
| C2 | 56 | was 64 |
| C3 | 24 | was 16; 5 units have their bottom plate on node 2 (was 8) and 19 on ground |
| Cr2 | 1 | |
| Cr3 | 1 | |

The sizes are drawn in `cells/capacitor_network.sch`, each unit as its own instance.

## Sweep

You can repeat the sweep with `make model-sweep` (`model/sweep.py`). For each candidate it fits a ROM on 27 training points (three MIM corners by a 3 x 3 grid of ±4 % on Cr and C3, each with its own C1 mismatch seed, 800 noisy conversions each) and then measures:

- the fine INL, that is the peak error of a noiseless 8192-point ramp with no mismatch against its best-fit line, at the five corner estimates and at the four corners of the ±4 % box on Cr and C3 at typical (the worst is given with where it occurred);
- the rms of that error at its worst estimate, which is a steadier figure of merit than the peak because the peak comes from a few codes;
- the INL of the same ramp with C1 mismatch seeds 1 and 2 at typical, and the peak of its difference from the nominal ramp;
- the noise at ss, 100 C, from 200 conversions at each of 0.05 V and -0.3141 V.

INL is in LSBs at 12 bits (0.439 mV). The peak of a difference between two ramps is larger than the INL of either because C1 mismatch moves the fine quantization error from code to code, and the two error curves then no longer line up. It is not the mismatch of the coarse levels alone, which is below 0.1 LSB for seeds 1 to 5.

| # | C2 | C3 | C3F | Cr2 | Cr3 | fine INL, worst | fine rms | INL, seeds 1 and 2 | difference, seeds 1 and 2 | noise (µV) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 64 | 16 | 8 | 1 | 1 | 1.015 (Cr -4 %, C3 +4 %) | 0.282 | 1.034, 1.055 | 0.780, 0.808 | 149.9 |
| 1 | 64 | 16 | 4 | 1 | 1 | 0.775 (Cr -4 %, C3 -4 %) | 0.223 | 0.726, 0.741 | 0.771, 0.813 | 143.4 |
| 2 | 64 | 16 | 12 | 1 | 1 | 1.529 (Cr -4 %, C3 +4 %) | 0.362 | 1.547, 1.570 | 2.218, 2.179 | 175.3 |
| 3 | 72 | 8 | 4 | 1 | 1 | 1.019 (Cr -4 %, C3 -4 %) | 0.284 | 0.794, 0.818 | 1.035, 0.988 | 155.8 |
| 4 | 56 | 24 | 12 | 1 | 1 | 1.511 (ss_100C_1v70) | 0.323 | 1.045, 1.052 | 0.722, 0.721 | 171.5 |
| 5 | 62 | 16 | 8 | 2 | 1 | 1.767 (Cr +4 %, C3 -4 %) | 0.401 | 1.779, 1.761 | 2.028, 2.012 | 142.3 |
| 6 | 62 | 16 | 8 | 1 | 2 | 1.017 (Cr +4 %, C3 +4 %) | 0.291 | 1.038, 1.041 | 1.527, 1.548 | 151.0 |
| 7 | 60 | 16 | 8 | 2 | 2 | 1.775 (Cr +4 %, C3 +4 %) | 0.433 | 1.548, 1.549 | 1.280, 1.269 | 130.6 |
| 8 | 64 | 16 | 2 | 1 | 1 | 1.020 (Cr -4 %, C3 -4 %) | 0.308 | 0.790, 0.834 | 0.982, 1.074 | 182.9 |
| 9 | 64 | 16 | 0 | 1 | 1 | 1.766 (ff_100C_1v90) | 0.488 | 1.285, 1.706 | 1.528, 1.710 | 249.4 |
| 10 | 56 | 24 | 4 | 1 | 1 | 0.762 (Cr -4 %, C3 +4 %) | 0.202 | 0.767, 0.718 | 0.535, 0.564 | 144.1 |
| 11 | 48 | 32 | 4 | 1 | 1 | 1.021 (Cr -4 %, C3 +4 %) | 0.231 | 0.541, 0.568 | 0.730, 0.722 | 145.4 |
| 12 | 72 | 8 | 2 | 1 | 1 | 1.277 (Cr +4 %, C3 -4 %) | 0.333 | 0.963, 1.030 | 0.975, 1.064 | 179.3 |
| 13 | 63 | 16 | 4 | 1 | 2 | 1.015 (Cr +4 %, C3 -4 %) | 0.335 | 0.792, 0.826 | 0.966, 0.961 | 169.0 |
| 14 | 56 | 24 | 6 | 1 | 1 | 1.018 (Cr -4 %, C3 +4 %) | 0.203 | 0.548, 0.548 | 0.771, 0.809 | 137.1 |
| 15 | 48 | 32 | 8 | 1 | 1 | 1.024 (Cr +4 %, C3 -4 %) | 0.262 | 0.781, 0.804 | 1.034, 1.058 | 143.0 |
| 16 | 60 | 20 | 5 | 1 | 1 | 0.761 (Cr +4 %, C3 +4 %) | 0.206 | 0.719, 0.732 | 0.784, 0.819 | 148.3 |
| 17 | 52 | 28 | 6 | 1 | 1 | 0.762 (Cr +4 %, C3 -4 %) | 0.216 | 0.775, 0.722 | 0.784, 0.812 | 141.2 |
| 18 | 56 | 24 | 5 | 1 | 1 | 0.768 (Cr -4 %, C3 +4 %) | 0.203 | 0.542, 0.551 | 0.781, 0.814 | 145.2 |
| 19 | 52 | 28 | 4 | 1 | 1 | 1.016 (Cr -4 %, C3 +4 %) | 0.217 | 0.527, 0.725 | 0.728, 0.813 | 139.0 |
| 20 | 60 | 20 | 4 | 1 | 1 | 0.770 (Cr -4 %, C3 -4 %) | 0.206 | 0.529, 0.580 | 0.776, 0.760 | 137.3 |
| 21 | 56 | 24 | 8 | 1 | 1 | 1.016 (Cr -4 %, C3 +4 %) | 0.246 | 0.781, 0.772 | 0.784, 0.736 | 152.6 |

Candidate 0 is the first-cut network. Its worst fine INL reaches 1.0 LSB at one corner of the ±4 % box, and with mismatch the ramp exceeds 1 LSB at typical, so it fails the INL row on the model.

Candidate 18 is drawn. A feedforward share near a fifth of C3 gives the lowest rms error (0.202 to 0.206 LSB for candidates 10, 14, 16, 18 and 20), and among those candidate 18 has the lowest combination of worst fine INL (0.768 LSB) and INL with mismatch (0.542 and 0.551 LSB). A larger Cr2 or Cr3 empties node 1 or node 2 faster and makes the error worse in every case tried. Removing the feedforward (candidate 9) or raising it to three quarters (candidates 2 and 4) is clearly worse. The noise figures of the plateau lie between 137 and 148 µV, which is within the scatter of a 200-conversion estimate.

## ROM

`make rom` refits the ROM for the drawn sizes. It first runs the model bench once at each of the five corners without mismatch (`signoff sim model/rom.toml ratios`), which extracts the loop parameters from the transistor netlists, then runs `model/fit_rom.py --spread 4` on the five parameter files. Each corner is spread over a 3 x 3 grid of ±4 % on Cr and C3, each point with its own C1 mismatch draw, and 1500 noisy conversions are taken at each of the 45 points, with inputs drawn uniformly over ±0.9 V from fixed seeds. The fit solves for the 128 weights and the two base terms by least squares against the ideal fine result (ideal CODE minus (k-1)·512), then rounds them to 1/64 of a 14-bit LSB. The residual over the noisy training set is 1.29 codes rms, and the same command always writes the same file. Without `--params`, `model/fit_rom.py` trains on the design estimates of the sweep instead.

## Model INL with the fitted ROM

These figures come from `signoff sim model/rom.toml ratios --samples 2` at the five corners, whose sampled runs extract the loop with the mismatch sample and run `model/run.py inl` against the same corner without mismatch. The fine part is the INL of that unmismatched ramp. The mismatch part is the peak of the difference between the two error curves averaged over 64 ramp points (14 mV), because mismatch moves each coarse level and so slides the fine quantization pattern from code to code.

| corner | INL, samples 1 and 2 (LSB) | fine part | mismatch part |
|---|---|---|---|
| tt_27C_1v80 | 0.676, 0.688 | 0.425, 0.537 | 0.178, 0.117 |
| ss_100C_1v70 | 0.685, 0.666 | 0.570, 0.558 | 0.189, 0.118 |
| ss_m20C_1v70 | 0.666, 0.603 | 0.410, 0.527 | 0.188, 0.099 |
| ff_100C_1v90 | 0.671, 0.617 | 0.580, 0.561 | 0.167, 0.119 |
| ff_m20C_1v90 | 0.647, 0.601 | 0.610, 0.539 | 0.193, 0.103 |

The model takes Cr2 and Cr3 from AC capacitances. A transient through the real P1 switch shows node 1 giving up a few per cent more charge than that at most corners, and the INL is steep in it: Cr2 scaled by 1.046 at ff_100C_1v90 moves the fine INL from 0.50 to 0.77 LSB. The README and the design review (DR24) give the transistor conversions that check it.

## Noise

`model/run.py noise` on the parameters extracted at each corner, with the fitted ROM, gives these input-referred estimates (the worst of 0.05 V and -0.3141 V, 200 conversions each). Each part is run with that source alone and also carries the code's own quantization spread, so the parts do not add up in quadrature to the total.

| corner | noise (µV rms) | reset | Cr openings | comparator |
|---|---|---|---|---|
| tt_27C_1v80 | 128.9 | 71.9 | 144.6 | 80.0 |
| ss_100C_1v70 | 138.9 | 77.2 | 145.1 | 79.7 |
| ss_m20C_1v70 | 114.9 | 56.6 | 131.0 | 75.9 |
| ff_100C_1v90 | 151.4 | 86.4 | 144.5 | 84.3 |
| ff_m20C_1v90 | 125.7 | 68.6 | 139.1 | 78.7 |

The noise row is held at ss_100C_1v70. At ff_100C_1v90, where the low MIM corner meets 100 C, the estimate is just over 150 µV. A larger Cr would lower the Cr part but breaks the INL (candidates 5 to 7 of the sweep).

## Trim search in input short

In MODE 01 the tester weights the 128 BIT values with the ROM and picks the TRIM whose result lies nearest FINE = 512. `model/run.py trim` shows this with five comparator offsets across the trim range, four conversions a code, noise on. On the parameters extracted at tt_27C_1v80 and at ss_100C_1v70 (a trim step of 1.19 mV) every pick is the best code, and both corners give the same table.

| offset (mV) | chosen TRIM | residual (mV) | best TRIM | residual (mV) |
|---|---|---|---|---|
| -9.7 | 0 | -0.20 | 0 | -0.20 |
| -5.2 | 4 | -0.45 | 4 | -0.45 |
| 0.4 | 8 | 0.40 | 8 | 0.40 |
| 3.1 | 11 | -0.46 | 11 | -0.46 |
| 9.4 | 15 | 1.09 | 15 | 1.09 |

The residual is the threshold at node 3 left with that code. An offset of +9.4 mV lies beyond the reach of code 15, which is why its residual exceeds half a step (design review DR26).

## Running the model

| command | what it does |
|---|---|
| `python3 model/run.py convert --params FILE --vin V [--mode M] [--trim T]` | one noiseless conversion, prints `code`, `coarse` and `fine` |
| `python3 model/run.py inl --params FILE --nominal FILE --out DIR` | two 8192-point ramps, prints `inl_lsb12`, `inl_fine_lsb12` and `inl_mismatch_lsb12`, writes `inl.csv` |
| `python3 model/run.py noise --params FILE --out DIR` | 200 conversions at each of 0.05 V and -0.3141 V for every noise source, writes `noise.csv` |
| `python3 model/run.py trim --params FILE --out DIR` | the MODE 01 trim search at five offsets, writes `trim.csv` |
| `python3 model/design_params.py --out FILE [--mismatch-seed N] [--cap high]` | a design-estimate parameter file |

Every command builds the model with Verilator into the folder given by `--build`, or into a temporary folder, and reuses a build there that is newer than its sources. The model bench builds into its own run folder, so every signoff run builds afresh. Add `--simulator icarus` to run the same bench in Icarus, which gives identical codes. One `inl` call took 18.8 s of CPU with its build and one `noise` call 15.6 s. The model needs `+params=FILE` and stops if the file is missing a name, repeats one or holds a line that is not `name value`.

Because Icarus 13 rejects array parameters, the Icarus build reads a copy of the weight package in which WEIGHT is a `const` package variable with the same values.
