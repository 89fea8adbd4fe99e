* bodring converter fixture

* logic image, built from rtl/ by make cosim
.model tdc_logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tdc_logic_cosim.vvp"] delay=10p

* bias current
Ibias vdda ibias 50u

Xcore vdda 0 ibias start stop arm fine0 fine1 fine2 fine3 fine4 fine5
+ s_stop0 s_stop1 s_stop2 s_stop3 s_live0 s_live1 s_live2 s_live3 stop_out tdc_core

Xlogic clk rst_n fine0 fine1 fine2 fine3 fine4 fine5 s_stop0 s_stop1 s_stop2 s_stop3
+ s_live0 s_live1 s_live2 s_live3 stop_out arm ready code0 code1 code2 code3 code4 code5 code6 code7
+ code8 code9 code10 code11 code12 code13 code14 code15 code16 code17 valid overflow vdda 0 tdc_logic

* arm wire and the output loads of a register bank
Xwarm arm 0 cparasitic c=10f
Xwvalid valid 0 cparasitic c=3f
Xwoverflow overflow 0 cparasitic c=3f
