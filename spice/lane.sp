* Receive lane: pads to 8-bit words

.subckt lane rxp rxn ibias vterm vref_mid vref_hi vref_lo vref_ir ctle2 ctle1 ctle0
+ band3 band2 band1 band0 dac5 dac4 dac3 dac2 dac1 dac0 cdr_en int_hold rst_n
+ win_clk win_hi win_lo dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 clk_word
+ vdd vss

* bias
xbias ibias ib_ctle ib_dac ib_vtoi ib_cp ib_spare vdd vss bias

* termination and equaliser
xterm rxp rxn vterm vss term
xctle rxp rxn eqp eqn ctle2 ctle1 ctle0 vref_ir ib_ctle vdd vss ctle

* data and edge slicers
xd0 eqp eqn ckb0 d0 d0b vdd vss strongarm
xe0 eqp eqn ckb90 e0 e0b vdd vss strongarm
xd1 eqp eqn ckb180 d1 d1b vdd vss strongarm
xe1 eqp eqn ckb270 e1 e1b vdd vss strongarm

* recovered clock
xcdr d0 e0 d1 e1 cdr_en int_hold rst_n vref_mid band3 band2 band1 band0
+ dac5 dac4 dac3 dac2 dac1 dac0 ib_dac ib_vtoi ib_cp v_int ckb0 ckb90 ckb180 ckb270
+ vdd vss cdr

* deserializer
xdeser d0 d1 ckb0 ckb180 rst_n dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 clk_word
+ vdd vss deser

* integrator window
xwinhi v_int vref_hi win_clk win_hi vdd vss wincmp_n
xwinlo v_int vref_lo win_clk win_lo vdd vss wincmp_p

.ends lane
