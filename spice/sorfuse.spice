* ---------------------------------------------------------------------------
* sorfuse.spice    8-bit eFuse OTP macro
* ---------------------------------------------------------------------------
* Fuse parameters: rfN is bit N's unprogrammed resistance and blN its initial
* state (1 = already blown); every blown fuse reads rblown.

.include efuse.spice
.include sorfuse_bit.spice
.include sorfuse_rdrow.spice
.include ../build/xschem/sorfuse_rdcol.spice
.include ../build/xschem/sorfuse_rdrep.spice
.include ../build/xschem/sorfuse_rdend.spice
.include ../build/xschem/sorfuse_rddrv.spice
.include ../build/xschem/sorfuse_tripref.spice
.include ../build/xschem/sorfuse_pgdrv.spice
.include ../build/xschem/sorfuse_fsdet.spice
.include ../build/rtl/sorfuse_seq.spice

.subckt sorfuse CLK RST_N EN RD TM_EN PGM A0 A1 A2
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DVALID FSOURCE VDD VSS
+ params: rf0=150 rf1=150 rf2=150 rf3=150 rf4=150 rf5=150 rf6=150 rf7=150
+ bl0=0 bl1=0 bl2=0 bl3=0 bl4=0 bl5=0 bl6=0 bl7=0 rblown=10k qblow=1.5n

* sequencer
Xseq CLK RST_N RD TM_EN PGM A0 A1 A2 RWLEN PREN SAE MRG
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 DONE VDD VSS sorfuse_seq

* read drivers and trip reference; no read starts while FSOURCE is up
Xfsd FSOURCE FSHI VDD VSS sorfuse_fsdet
Xdrv RWLEN PREN SAE MRG DONE SAED FSHI RWL PRE SAEN SAENB LDNB LDMB DVALID VDD VSS sorfuse_rddrv
Xref EN RBL RSO RFN VBIAS ENB ENH VDD VSS sorfuse_tripref

* read row
* VFB is the replica load gate, tied to VBIAS here so a bench can break the loop
Xrow FN0 FN1 FN2 FN3 FN4 FN5 FN6 FN7 RWL PRE LDNB LDMB SAEN SAENB VBIAS
+ VBIAS ENB ENH RFN RBL RSO SAED DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 VDD VSS sorfuse_rdrow

* fuse bits
Xbit0 SEL0 FN0 FSOURCE VDD VSS sorfuse_bit r_fresh={rf0} r_blown={rblown} blown={bl0} q_blow={qblow}
Xbit1 SEL1 FN1 FSOURCE VDD VSS sorfuse_bit r_fresh={rf1} r_blown={rblown} blown={bl1} q_blow={qblow}
Xbit2 SEL2 FN2 FSOURCE VDD VSS sorfuse_bit r_fresh={rf2} r_blown={rblown} blown={bl2} q_blow={qblow}
Xbit3 SEL3 FN3 FSOURCE VDD VSS sorfuse_bit r_fresh={rf3} r_blown={rblown} blown={bl3} q_blow={qblow}
Xbit4 SEL4 FN4 FSOURCE VDD VSS sorfuse_bit r_fresh={rf4} r_blown={rblown} blown={bl4} q_blow={qblow}
Xbit5 SEL5 FN5 FSOURCE VDD VSS sorfuse_bit r_fresh={rf5} r_blown={rblown} blown={bl5} q_blow={qblow}
Xbit6 SEL6 FN6 FSOURCE VDD VSS sorfuse_bit r_fresh={rf6} r_blown={rblown} blown={bl6} q_blow={qblow}
Xbit7 SEL7 FN7 FSOURCE VDD VSS sorfuse_bit r_fresh={rf7} r_blown={rblown} blown={bl7} q_blow={qblow}

* control wires from the sequencer, about 40 um
Xwrwlen RWLEN VSS cparasitic C=5f
Xwpren  PREN  VSS cparasitic C=5f
Xwsae   SAE   VSS cparasitic C=5f
Xwmrg   MRG   VSS cparasitic C=5f

.ends sorfuse
