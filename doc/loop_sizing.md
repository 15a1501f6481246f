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

`make rom` refits the ROM for the drawn sizes with `model/fit_rom.py` and writes `rtl/eurza_weights.sv`. The fit takes 1500 noisy conversions at each of the 27 training points of the sweep (40,500 in all), with inputs drawn uniformly over ±0.9 V from fixed seeds. It solves for the 128 weights and the two base terms by least squares against the ideal fine result (ideal CODE minus (k-1)·512), then rounds them to 1/64 of a 14-bit LSB. The same command always writes the same file. You can train on extracted parameter files instead with `python3 model/fit_rom.py --params FILE ...`.

The residual of the fit over the noisy training set is 1.42 codes rms.

## Model INL with the fitted ROM

These figures come from `make model-corners` (`model/inl_corners.py`), which calls `model/run.py inl` for each corner estimate with C1 mismatch seeds 1 and 2 against the same corner without mismatch.

| corner | seed | INL (LSB) | fine part | difference from nominal |
|---|---|---|---|---|
| tt_27C_1v80 | 1 | 0.544 | 0.510 | 0.784 |
| tt_27C_1v80 | 2 | 0.549 | 0.510 | 0.814 |
| ss_100C_1v70 | 1 | 0.547 | 0.508 | 0.787 |
| ss_100C_1v70 | 2 | 0.556 | 0.508 | 0.812 |
| ss_m20C_1v70 | 1 | 0.547 | 0.508 | 0.787 |
| ss_m20C_1v70 | 2 | 0.556 | 0.508 | 0.812 |
| ff_100C_1v90 | 1 | 0.549 | 0.510 | 0.789 |
| ff_100C_1v90 | 2 | 0.562 | 0.510 | 0.822 |
| ff_m20C_1v90 | 1 | 0.549 | 0.510 | 0.789 |
| ff_m20C_1v90 | 2 | 0.562 | 0.510 | 0.822 |

Every corner estimate stays below 1 LSB, with at least 0.43 LSB of margin. The ss corners differ only in temperature, which the noiseless ramp does not see, so their rows are equal, and the same holds for the ff corners. The extracted parameters of each corner will move these figures.

The same run gives the codes of the five transistor inputs at each corner estimate. Every code lands in the expected window and within 0.008 % of full scale of ideal, against the 0.5 % of the error rows.

| input (V) | k | CODE at tt, ss | CODE at ff |
|---|---|---|---|
| -0.87 | 0 | 273 | 274 |
| -0.3141 | 10 | 5333 | 5334 |
| 0.05 | 16 | 8647 | 8648 |
| 0.4503 | 24 | 12291 | 12292 |
| 0.87 | 31 | 16111 | 16111 |

## Noise

`model/run.py noise` at the ss, 100 C estimate gives 145.2 µV rms input-referred (the worst of the two inputs), against the 150 µV row and the 80 µV stretch target. With one source at a time it gives 87.0 µV from the network reset, 124.0 µV from the two Cr capacitors and 82.4 µV from the comparator. The figures are estimates from `.noise` values injected at each switching event and are measured as the spread of the output code, so each also carries the code's own 110 µV step.

## Trim search in input short

In MODE 01 the tester weights the 128 BIT values with the ROM and picks the TRIM whose result lies nearest FINE = 512. `model/run.py trim` shows this with five comparator offsets across the trim range, four conversions a code, noise on. At the tt and ss, 100 C estimates (1.25 mV a step) every pick is the best code.

| offset (mV) | chosen TRIM | residual (mV) | best TRIM | residual (mV) |
|---|---|---|---|---|
| -9.7 | 0 | 0.30 | 0 | 0.30 |
| -5.2 | 4 | -0.20 | 4 | -0.20 |
| 0.4 | 8 | 0.40 | 8 | 0.40 |
| 3.1 | 10 | 0.60 | 10 | 0.60 |
| 9.4 | 15 | 0.65 | 15 | 0.65 |

The residual is the threshold at node 3 left with that code.

## Running the model

| command | what it does |
|---|---|
| `python3 model/run.py convert --params FILE --vin V [--mode M] [--trim T]` | one noiseless conversion, prints `code`, `coarse` and `fine` |
| `python3 model/run.py inl --params FILE --nominal FILE --out DIR` | two 8192-point ramps, prints `inl_lsb12`, `inl_fine_lsb12` and `inl_mismatch_lsb12`, writes `inl.csv` |
| `python3 model/run.py noise --params FILE --out DIR` | 200 conversions at each of 0.05 V and -0.3141 V for every noise source, writes `noise.csv` |
| `python3 model/run.py trim --params FILE --out DIR` | the MODE 01 trim search at five offsets, writes `trim.csv` |
| `python3 model/design_params.py --out FILE [--mismatch-seed N] [--cap high]` | a design-estimate parameter file |

Every command builds the model with Verilator into the folder given by `--build`, or into a temporary folder, and reuses a build there that is newer than its sources. Add `--simulator icarus` to run the same bench in Icarus, which gives identical codes. One `inl` call took 18.8 s of CPU with its build and one `noise` call 15.6 s. The model needs `+params=FILE` and stops if the file is missing a name, repeats one or holds a line that is not `name value`.

Because Icarus 13 rejects array parameters, the Icarus build reads a copy of the weight package in which WEIGHT is a `const` package variable with the same values.
