* Converter netlist cut down for the model bench tests
.include comparator.spice

.subckt eurza VDD VSS VINP VINN VREFP VREFN VCM CLK RST_N
+ CODE0 DONE

* controller logic
ain [D RST_N CLK] [d_d d_rst_n d_clk] to_logic
actl [d_d d_rst_n d_clk]
+ [d_done d_code0 d_hi0 d_lo0 d_sample] controller
aout [d_done d_code0 d_hi0 d_lo0 d_sample] [DONE CODE0 HI0 LO0 SAMPLE] to_analog
.model controller d_cosim simulation="$ROOT/build/rtl/eurza_cosim.so" delay=1n
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

* phase generator
xphase VDD VSS CLK SAMPLE JOIN LOOP VALID D DB RST RSTB SMP SMPB JN JNB P1 P1B P2 P2B STROBE
+ ENHI ENHIB ENLO ENLOB phase_generator

xsel0 VDD VSS VREFP VREFN VINP VINN LO0 HI0 ENHI ENHIB ENLO ENLOB RST RSTB SMP SMPB B0P B0N segment_selector SIZE=3
xsel1 VDD VSS VREFP VREFN VINP VINN LO1 HI1 ENHI ENHIB ENLO ENLOB RST RSTB SMP SMPB B1P B1N segment_selector SIZE=6
xcap N1P N1N N2P N2N N3P N3N R2P R2N R3P R3N B0P B1P B2P B3P B4P B5P B6P B7P
+ B0N B1N B2N B3N B4N B5N B6N B7N VSS capacitor_network
xrstp N1P VREFP RST RSTB VDD VSS transmission_gate WN=1 WP=8
xcmp VDD VSS N3N N3P STROBE TQ0 TQ1 TQ2 TQ3 D DB VALID comparator

cw_n3p N3P VSS 15f
cw_rst RST VSS 30f
cw_sample SAMPLE VSS 10f
.ends eurza
