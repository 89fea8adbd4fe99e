* TDC logic behind cosimulation bridges

.subckt tdc_logic clk rst_n fine0 fine1 fine2 fine3 fine4 fine5 s_stop0 s_stop1 s_stop2 s_stop3
+ s_live0 s_live1 s_live2 s_live3 stop_out arm ready code0 code1 code2 code3 code4 code5 code6 code7
+ code8 code9 code10 code11 code12 code13 code14 code15 code16 code17 valid overflow vdd vss

* Load each input like a standard-cell gate
Xload_rst_n rst_n vss cparasitic c=3f
Xload_clk clk vss cparasitic c=3f
Xload_stop_out stop_out vss cparasitic c=3f
Xload_s_live3 s_live3 vss cparasitic c=3f
Xload_s_live2 s_live2 vss cparasitic c=3f
Xload_s_live1 s_live1 vss cparasitic c=3f
Xload_s_live0 s_live0 vss cparasitic c=3f
Xload_s_stop3 s_stop3 vss cparasitic c=3f
Xload_s_stop2 s_stop2 vss cparasitic c=3f
Xload_s_stop1 s_stop1 vss cparasitic c=3f
Xload_s_stop0 s_stop0 vss cparasitic c=3f
Xload_fine5 fine5 vss cparasitic c=3f
Xload_fine4 fine4 vss cparasitic c=3f
Xload_fine3 fine3 vss cparasitic c=3f
Xload_fine2 fine2 vss cparasitic c=3f
Xload_fine1 fine1 vss cparasitic c=3f
Xload_fine0 fine0 vss cparasitic c=3f

* Sense the inputs at half supply
Asense [ rst_n clk stop_out s_live3 s_live2 s_live1 s_live0 s_stop3 s_stop2 s_stop1 s_stop0 fine5
+ fine4 fine3 fine2 fine1 fine0 ]
+ [ d_rst_n d_clk d_stop_out d_s_live3 d_s_live2 d_s_live1 d_s_live0 d_s_stop3 d_s_stop2 d_s_stop1
+ d_s_stop0 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 ] logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Run the RTL in Icarus
* The model card tdc_logic_rtl is given by the deck, because only a deck can name the image's path
* from the project root. Bit order follows din and dout of tdc_logic_cosim, most significant first.
Alogic [ d_rst_n d_clk d_stop_out d_s_live3 d_s_live2 d_s_live1 d_s_live0 d_s_stop3 d_s_stop2
+ d_s_stop1 d_s_stop0 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 ]
+ [ d_overflow d_valid d_ready d_arm d_code17 d_code16 d_code15 d_code14 d_code13 d_code12 d_code11
+ d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 ] tdc_logic_rtl

* Drive the outputs rail to rail
Adrive [ d_overflow d_valid d_ready d_arm d_code17 d_code16 d_code15 d_code14 d_code13 d_code12
+ d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 ]
+ [ overflow valid ready arm code17 code16 code15 code14 code13 code12 code11 code10 code9 code8
+ code7 code6 code5 code4 code3 code2 code1 code0 ] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p

.ends tdc_logic
