* Eurza converter
.include comparator.spice

.subckt eurza VDD VSS VINP VINN VREFP VREFN VCM CLK RST_N MODE1 MODE0 TRIM3 TRIM2 TRIM1 TRIM0
+ CODE13 CODE12 CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 OVER
+ COARSE4 COARSE3 COARSE2 COARSE1 COARSE0
+ FINE10 FINE9 FINE8 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0
+ DONE BIT BIT_VALID

* controller logic, run by d_cosim; both node lists run from the vector's MSB down
ain [TRIM3 TRIM2 TRIM1 TRIM0 MODE1 MODE0 D RST_N CLK]
+ [d_trim3 d_trim2 d_trim1 d_trim0 d_mode1 d_mode0 d_d d_rst_n d_clk] to_logic
actl [d_trim3 d_trim2 d_trim1 d_trim0 d_mode1 d_mode0 d_d d_rst_n d_clk]
+ [d_short d_bit_valid d_bit
+ d_done d_fine10 d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_over d_code13 d_code12 d_code11 d_code10
+ d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_tq3 d_tq2 d_tq1
+ d_tq0 d_hi7 d_hi6 d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0 d_lo7 d_lo6 d_lo5 d_lo4 d_lo3 d_lo2 d_lo1
+ d_lo0 d_loop d_join d_sample] controller
aout [d_short d_bit_valid d_bit d_done d_fine10 d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3
+ d_fine2 d_fine1 d_fine0 d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_over d_code13 d_code12
+ d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_tq3 d_tq2 d_tq1 d_tq0 d_hi7 d_hi6 d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0 d_lo7 d_lo6 d_lo5 d_lo4
+ d_lo3 d_lo2 d_lo1 d_lo0 d_loop d_join d_sample]
+ [SHORT BIT_VALID BIT DONE FINE10 FINE9 FINE8 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 COARSE4
+ COARSE3 COARSE2 COARSE1 COARSE0 OVER CODE13 CODE12 CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5
+ CODE4 CODE3 CODE2 CODE1 CODE0 TQ3 TQ2 TQ1 TQ0 HI7 HI6 HI5 HI4 HI3 HI2 HI1 HI0 LO7 LO6 LO5 LO4 LO3
+ LO2 LO1 LO0 LOOP JOIN SAMPLE] to_analog
.model controller d_cosim simulation="$ROOT/build/rtl/eurza_cosim.so" delay=1n
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

* phase generator
xphase VDD VSS CLK SAMPLE JOIN LOOP VALID D DB RST RSTB SMP SMPB JN JNB P1 P1B P2 P2B STROBE
+ ENHI ENHIB ENLO ENLOB phase_generator

* input short: series switches cut the pins off and VCM is sampled in mode 01
xshort VDD VSS VINP VINN VCM SHORT SEL_INP SEL_INN input_short

* segment selectors, switches scaled to the segment
xsel0 VDD VSS VREFP VREFN SEL_INP SEL_INN LO0 HI0 ENHI ENHIB ENLO ENLOB RST RSTB SMP SMPB B0P B0N segment_selector SIZE=3
xsel1 VDD VSS VREFP VREFN SEL_INP SEL_INN LO1 HI1 ENHI ENHIB ENLO ENLOB RST RSTB SMP SMPB B1P B1N segment_selector SIZE=6
xsel2 VDD VSS VREFP VREFN SEL_INP SEL_INN LO2 HI2 ENHI ENHIB ENLO ENLOB RST RSTB SMP SMPB B2P B2N segment_selector SIZE=12
xsel3 VDD VSS VREFP VREFN SEL_INP SEL_INN LO3 HI3 ENHI ENHIB ENLO ENLOB RST RSTB SMP SMPB B3P B3N segment_selector SIZE=24
xsel4 VDD VSS VREFP VREFN SEL_INP SEL_INN LO4 HI4 ENHI ENHIB ENLO ENLOB RST RSTB SMP SMPB B4P B4N segment_selector SIZE=48
xsel5 VDD VSS VREFP VREFN SEL_INP SEL_INN LO5 HI5 ENHI ENHIB ENLO ENLOB RST RSTB SMP SMPB B5P B5N segment_selector SIZE=3
xsel6 VDD VSS VREFP VREFN VCM VCM LO6 HI6 ENHI ENHIB ENLO ENLOB RST RSTB SMP SMPB B6P B6N segment_selector SIZE=3
xsel7 VDD VSS VREFP VREFN VCM VCM LO7 HI7 ENHI ENHIB ENLO ENLOB RST RSTB SMP SMPB B7P B7N segment_selector SIZE=3

* capacitor network
xcap N1P N1N N2P N2N N3P N3N R2P R2N R3P R3N B0P B1P B2P B3P B4P B5P B6P B7P
+ B0N B1N B2N B3N B4N B5N B6N B7N VSS capacitor_network

* top-plate reset, the chain and the Cr switches
* Nodes rest at VREFP, so the PMOS side carries the reset and the chain.
* The chain joins node 3 to node 1 alone, and node 2 has its own reset, so
* the SAR leaves no residue on node 2 and the loop starts nearer its
* steady state after the handoff.
xrstp N1P VREFP RST RSTB VDD VSS transmission_gate WN=1 WP=8
xrstn N1N VREFP RST RSTB VDD VSS transmission_gate WN=1 WP=8
xrst2p N2P VREFP RST RSTB VDD VSS transmission_gate WN=1 WP=4
xrst2n N2N VREFP RST RSTB VDD VSS transmission_gate WN=1 WP=4
xj13p N1P N3P JN JNB VDD VSS transmission_gate WN=1 WP=4
xj13n N1N N3N JN JNB VDD VSS transmission_gate WN=1 WP=4
xr2ap R2P N1P P1 P1B VDD VSS transmission_gate WN=0.42 WP=1
xr2an R2N N1N P1 P1B VDD VSS transmission_gate WN=0.42 WP=1
xr2bp R2P N2P P2 P2B VDD VSS transmission_gate WN=0.42 WP=1
xr2bn R2N N2N P2 P2B VDD VSS transmission_gate WN=0.42 WP=1
xr3ap R3P N2P P1 P1B VDD VSS transmission_gate WN=0.42 WP=1
xr3an R3N N2N P1 P1B VDD VSS transmission_gate WN=0.42 WP=1
xr3bp R3P N3P P2 P2B VDD VSS transmission_gate WN=0.42 WP=1
xr3bn R3N N3N P2 P2B VDD VSS transmission_gate WN=0.42 WP=1

* comparator, inputs crossed so that D = 1 means the input is above the plate level
xcmp VDD VSS N3N N3P STROBE TQ0 TQ1 TQ2 TQ3 D DB VALID comparator

* estimated wire loads on the loop nodes
cw_n1p N1P VSS 20f
cw_n1n N1N VSS 20f
cw_n2p N2P VSS 15f
cw_n2n N2N VSS 15f
cw_n3p N3P VSS 15f
cw_n3n N3N VSS 15f
cw_r2p R2P VSS 5f
cw_r2n R2N VSS 5f
cw_r3p R3P VSS 5f
cw_r3n R3N VSS 5f
* estimated wire loads on the control nets; the ones that run past all eight selectors are longest
cw_enhi ENHI VSS 30f
cw_enhib ENHIB VSS 30f
cw_enlo ENLO VSS 30f
cw_enlob ENLOB VSS 30f
cw_smp SMP VSS 30f
cw_smpb SMPB VSS 30f
cw_rst RST VSS 30f
cw_rstb RSTB VSS 30f
cw_strobe STROBE VSS 15f
cw_valid VALID VSS 15f
cw_d D VSS 15f
cw_db DB VSS 15f
cw_jn JN VSS 15f
cw_jnb JNB VSS 15f
cw_p1 P1 VSS 15f
cw_p1b P1B VSS 15f
cw_p2 P2 VSS 15f
cw_p2b P2B VSS 15f
cw_lo0 LO0 VSS 10f
cw_hi0 HI0 VSS 10f
cw_lo1 LO1 VSS 10f
cw_hi1 HI1 VSS 10f
cw_lo2 LO2 VSS 10f
cw_hi2 HI2 VSS 10f
cw_lo3 LO3 VSS 10f
cw_hi3 HI3 VSS 10f
cw_lo4 LO4 VSS 10f
cw_hi4 HI4 VSS 10f
cw_lo5 LO5 VSS 10f
cw_hi5 HI5 VSS 10f
cw_lo6 LO6 VSS 10f
cw_hi6 HI6 VSS 10f
cw_lo7 LO7 VSS 10f
cw_hi7 HI7 VSS 10f
cw_b0p B0P VSS 10f
cw_b0n B0N VSS 10f
cw_b1p B1P VSS 10f
cw_b1n B1N VSS 10f
cw_b2p B2P VSS 10f
cw_b2n B2N VSS 10f
cw_b3p B3P VSS 10f
cw_b3n B3N VSS 10f
cw_b4p B4P VSS 10f
cw_b4n B4N VSS 10f
cw_b5p B5P VSS 10f
cw_b5n B5N VSS 10f
cw_b6p B6P VSS 10f
cw_b6n B6N VSS 10f
cw_b7p B7P VSS 10f
cw_b7n B7N VSS 10f
cw_sample SAMPLE VSS 10f
cw_short SHORT VSS 10f
cw_sel_inp SEL_INP VSS 30f
cw_sel_inn SEL_INN VSS 30f
cw_join JOIN VSS 10f
cw_loop LOOP VSS 10f
cw_tq0 TQ0 VSS 10f
cw_tq1 TQ1 VSS 10f
cw_tq2 TQ2 VSS 10f
cw_tq3 TQ3 VSS 10f
.ends eurza
