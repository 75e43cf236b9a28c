sorfuse model logic bench: clock to output delays of the synthesised sequencer for the macro model
* ---------------------------------------------------------------------------
* model_logic.spice    sequencer output delays for the real-number model
* ---------------------------------------------------------------------------
* Run by scripts/model_bench.tcl, which supplies the corner, vdd and the
* cells. The sequencer drives the read driver and the control wires, as in
* the macro.

.csparam vdd={vdd}

.include sg13g2_stdcell.spice
.include ../build/rtl/sorfuse_seq.spice
.include ../build/xschem/sorfuse_rddrv.spice

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* Rising clock edges at 2.5 ns and every 2 ns after. A normal read starts
* on the edge at 6.5 ns and a margin read on the edge at 16.5 ns; the
* margin read's sense enable clears DONE.

Vvdd vdd 0 {vdd}

Vclk clk_s   0 pulse(0 {vdd} 2.5n 50p 50p 0.95n 2n)
Vrst rst_n_s 0 pwl(0 0 4n 0 4.1n {vdd})
Vrd  rd_s    0 pwl(0 0 4.6n 0 4.7n {vdd} 6.6n {vdd} 6.7n 0 14.6n 0 14.7n {vdd} 16.6n {vdd} 16.7n 0)
Vtm  tm_s    0 pwl(0 0 14.6n 0 14.7n {vdd} 16.6n {vdd} 16.7n 0)

Xbclk clk   clk_s   vdd 0 sg13g2_buf_2
Xbrst rst_n rst_n_s vdd 0 sg13g2_buf_2
Xbrd  rd    rd_s    vdd 0 sg13g2_buf_1
Xbtm  tm_en tm_s    vdd 0 sg13g2_buf_1

Xseq clk rst_n rd tm_en 0 0 0 0 rwlen pren sae mrg
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 done vdd 0 sorfuse_seq
Xdrv rwlen pren sae mrg done 0 0 rwl pre saen saenb ldnb ldmb dvalid vdd 0 sorfuse_rddrv

* control wires, as in the macro
Xwrwlen rwlen 0 cparasitic C=5f
Xwpren  pren  0 cparasitic C=5f
Xwsae   sae   0 cparasitic C=5f
Xwmrg   mrg   0 cparasitic C=5f

.save v(clk) v(rwlen) v(pren) v(sae) v(mrg) v(done)

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------
* Times in ns, each output edge after 5 ns with the first clock edges; the
* script takes each delay from the clock edge before it.

.control
tran 10p 20n 0 0.1n
let half = vdd / 2
let t_clk_rise = -1
let t_clk_fall = -1
let t_clk_next = -1
let t_rwlen_rise = -1
let t_rwlen_fall = -1
let t_pren_fall = -1
let t_pren_rise = -1
let t_sae_rise = -1
let t_sae_fall = -1
let t_done_rise = -1
let t_done_fall = -1
let t_mrg_rise = -1
meas tran t_clk_rise when v(clk)=half rise=1 from=5n
meas tran t_clk_next when v(clk)=half rise=2 from=5n
meas tran t_clk_fall when v(clk)=half fall=1 from=5n
meas tran t_rwlen_rise when v(rwlen)=half rise=1 from=5n
meas tran t_rwlen_fall when v(rwlen)=half fall=1 from=5n
meas tran t_pren_fall when v(pren)=half fall=1 from=5n
meas tran t_pren_rise when v(pren)=half rise=1 from=5n
meas tran t_sae_rise when v(sae)=half rise=1 from=5n
meas tran t_sae_fall when v(sae)=half fall=1 from=5n
meas tran t_done_rise when v(done)=half rise=1 from=5n
meas tran t_done_fall when v(done)=half fall=1 from=5n
meas tran t_mrg_rise when v(mrg)=half rise=1 from=5n
let logic_clk_rise = t_clk_rise * 1e9
let logic_clk_fall = t_clk_fall * 1e9
let logic_clk_period = (t_clk_next - t_clk_rise) * 1e9
let logic_rwlen_rise = t_rwlen_rise * 1e9
let logic_rwlen_fall = t_rwlen_fall * 1e9
let logic_pren_fall = t_pren_fall * 1e9
let logic_pren_rise = t_pren_rise * 1e9
let logic_sae_rise = t_sae_rise * 1e9
let logic_sae_fall = t_sae_fall * 1e9
let logic_done_rise = t_done_rise * 1e9
let logic_done_fall = t_done_fall * 1e9
let logic_mrg_rise = t_mrg_rise * 1e9
print logic_clk_period logic_clk_rise logic_clk_fall logic_rwlen_rise logic_rwlen_fall
print logic_pren_fall logic_pren_rise logic_sae_rise logic_sae_fall
print logic_done_rise logic_done_fall logic_mrg_rise
.endc

.end
