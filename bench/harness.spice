* ---------------------------------------------------------------------------
* harness.spice    supplies, drivers and loads around the macro
* ---------------------------------------------------------------------------
* Each bench defines the stimulus sources (clk_s, rst_n_s, en_s, rd_s,
* tm_s, pgm_s, a0_s to a2_s, fsource) and the fuse parameters.

.include ../spice/sorfuse.spice

* supplies, with the macro's VDD through its own ammeter
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vidd vdd vddm 0

* input drivers, CLK and RST_N stronger because they reach every register
Xbclk clk   clk_s   vdd vss sg13g2_buf_2
Xbrst rst_n rst_n_s vdd vss sg13g2_buf_2
Xben  en    en_s    vdd vss sg13g2_buf_1
Xbrd  rd    rd_s    vdd vss sg13g2_buf_1
Xbtm  tm_en tm_s    vdd vss sg13g2_buf_1
Xbpgm pgm   pgm_s   vdd vss sg13g2_buf_1
Xba0  a0    a0_s    vdd vss sg13g2_buf_1
Xba1  a1    a1_s    vdd vss sg13g2_buf_1
Xba2  a2    a2_s    vdd vss sg13g2_buf_1

* macro
Xdut clk rst_n en rd tm_en pgm a0 a1 a2
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dvalid fsource vddm vss sorfuse
+ rf0={rf0} rf1={rf1} rf2={rf2} rf3={rf3} rf4={rf4} rf5={rf5} rf6={rf6} rf7={rf7}
+ bl0={bl0} bl1={bl1} bl2={bl2} bl3={bl3} bl4={bl4} bl5={bl5} bl6={bl6} bl7={bl7}
+ rblown={rblown} qblow={qblow}

* Every bench starts from power-down (EN low), where the operating point has
* no high-gain loop to solve. With EN high, Newton iteration on the trip
* reference's loop failed or fell back on ngspice's transient solution.

* output loads
Xld0 load0 dout0  vdd vss sg13g2_inv_1
Xld1 load1 dout1  vdd vss sg13g2_inv_1
Xld2 load2 dout2  vdd vss sg13g2_inv_1
Xld3 load3 dout3  vdd vss sg13g2_inv_1
Xld4 load4 dout4  vdd vss sg13g2_inv_1
Xld5 load5 dout5  vdd vss sg13g2_inv_1
Xld6 load6 dout6  vdd vss sg13g2_inv_1
Xld7 load7 dout7  vdd vss sg13g2_inv_1
Xldv loadv dvalid vdd vss sg13g2_inv_1
