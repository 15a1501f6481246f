* Eurza comparator

.subckt comparator VDD VSS INP INN STROBE TRIM0 TRIM1 TRIM2 TRIM3 D DB VALID

* Tail reference
xbias VDD VSS VBN bias

* Preamplifier chain, equalized while VALID is high
* Every stage has its pole above 20 MHz at every corner, so the chain settles
* within the 62.5 ns that the converter gives it. Stage 1 takes 56 uA and a
* larger capacitor to reach that speed at no more noise, with its pair and so
* its load on node 3 as before. Stage 2 takes 24 uA into the 16 um2 pair of
* stage 3, which drops 0.45 V for more gain ahead of the latch.
xstage1 VDD VSS INP INN VBN EQB O1P O1N preamp_stage WPAIR=32 LPAIR=1 NFPAIR=8 WTAIL=112 NFTAIL=14 LLOAD=58 WCAP=4.4
xtrim VDD VSS VBN TRIM0 TRIM1 TRIM2 TRIM3 O1P O1N trim_dac
xstage2 VDD VSS O1P O1N VBN EQB O2P O2N preamp_stage WPAIR=32 LPAIR=1 NFPAIR=8 WTAIL=48 NFTAIL=6 LLOAD=113 WCAP=2
* Stage 3 is never equalized, because VALID can rise before the latch has
* fully regenerated, and a step on its inputs then could flip it.
xstage3 VDD VSS O2P O2N VBN VDD O3P O3N preamp_stage WPAIR=16 LPAIR=1 NFPAIR=4 WTAIL=32 NFTAIL=4 LLOAD=220 WCAP=2.5

* Latch
xlatch VDD VSS O3P O3N STROBE D DB VALID EQB strongarm_latch

.ends comparator
