* Eurza comparator

.subckt comparator VDD VSS INP INN STROBE TRIM0 TRIM1 TRIM2 TRIM3 D DB VALID

* Tail reference
xbias VDD VSS VBN bias

* Preamplifier chain, equalized while VALID is high
xstage1 VDD VSS INP INN VBN EQB O1P O1N preamp_stage
xtrim VDD VSS VBN TRIM0 TRIM1 TRIM2 TRIM3 O1P O1N trim_dac
xstage2 VDD VSS O1P O1N VBN EQB O2P O2N preamp_stage
* Stage 3 is never equalized, because VALID can rise before the latch has
* fully regenerated, and a step on its inputs then could flip it.
xstage3 VDD VSS O2P O2N VBN VDD O3P O3N preamp_stage

* Latch
xlatch VDD VSS O3P O3N STROBE D DB VALID EQB strongarm_latch

* Estimated wire load between blocks
cw1p O1P VSS 5f
cw1n O1N VSS 5f
cw2p O2P VSS 5f
cw2n O2N VSS 5f
cw3p O3P VSS 5f
cw3n O3N VSS 5f
cwbias VBN VSS 10f
cweq EQB VSS 10f

.ends comparator
