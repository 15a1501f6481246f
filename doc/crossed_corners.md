# Crossed corners

The five locked corners move transistors, resistors and capacitors together: slow transistors come with high resistance and capacitance at 1.7 V, fast ones with low resistance and capacitance at 1.9 V. A block that depends on a ratio of the two, such as the phase generator's timer (a poly resistor into an NMOS gate capacitor) or the trim current against the stage-1 load, is never seen with them crossed. `make crossed` runs every block's short bench once at the crossings that the specification's ranges allow. Its configuration, `crossed/crossed.toml`, includes `signoff/eurza.toml` and adds three corners, so CI does not run them.

| corner | transistors | resistors and capacitors | supply | temperature |
|---|---|---|---|---|
| ss_m20C_1v70 | slow | high | 1.7 V | -20 C |
| ff_100C_1v70 | fast | low | 1.7 V | 100 C |
| ss_lowrc_100C_1v70 | slow | low | 1.7 V | 100 C |
| ff_highrc_m20C_1v90 | fast | high | 1.9 V | -20 C |

Slow transistors at -20 C and 1.7 V is a locked corner, so its figures come from `make test` and are in the README.

## Results

Every figure below comes from one run of `make crossed` on the committed design, with the comparator extracted from its layout and the phase generator, selectors, switches and capacitor network as schematics. The conversion rows are the worst of 0.4503 V and 0.87 V, and the trim rows the worst of 30 fixed-seed mismatch samples.

| row | limit | ff_100C_1v70 | ss_lowrc_100C_1v70 | ff_highrc_m20C_1v90 |
|---|---|---|---|---|
| decision_time | at most 15 ns | 1.25 ns | 1.81 ns | 0.88 ns |
| overdrive (wrong decisions) | at most 0 | 0 | 0 | 0 |
| trimmed_offset | at most 1 mV | 0.56 mV | 0.56 mV | 0.56 mV |
| trim_range | at most 0.25 | 0.094 | 0.097 | 0.101 |
| trim codes more than half a step off the ramp | | none in 30 samples | none in 30 samples | none in 30 samples |
| timeout_enable | at least 0 ns | 20.3 ns | 16.8 ns | 12.4 ns |
| valid_enable | at least 5 ns | 9.06 ns | 9.02 ns | 14.3 ns |
| enable_off | at most 1 ns | 0.38 ns | 0.47 ns | 0.31 ns |
| break_before_make | at least 0 ns | 0.81 ns | 0.84 ns | 0.61 ns |
| sampling_settle | at most 110 µV | 5.0 µV | 5.2 µV | 39.5 µV |
| window (0.4503 V and 0.87 V) | at least 0.25 coarse LSB | 1.005 coarse LSB | 1.005 coarse LSB | 1.005 coarse LSB |
| error (0.4503 V and 0.87 V) | at most 0.5 % of full scale | 0.179 % | 0.234 % | 0.234 % |
| power | at most 400 µW, stated at tt only | 210 µW | 217 µW | 217 µW |

No block stopped working and no row was missed at a crossing, so no crossed corner was added to `signoff/eurza.toml`. The narrowest margins are the timer's at fast transistors with high resistance and capacitance, where the plate still settles 12.4 ns before the rising edge, and the decision lead of 9.0 ns at the two hot crossings.

One failure was found on the way at a locked corner rather than a crossing. With the extracted comparator at ss, -20 C, the trim DAC's PMOS steering switches were too weak to pass bit 3's current, and the trim search put codes 5 to 10 off the ramp in 11 of 30 samples. The switches were widened and shortened (see `doc/failures.md`), and the runs above use the mended circuit.
