* ---------------------------------------------------------------------------
* sorfuse_rdrow.spice    read columns, replica column and shared lines
* ---------------------------------------------------------------------------
* The replica sits between columns 3 and 4 so that it sees the same
* neighbours and load orientation as the columns it stands for.

.subckt sorfuse_rdrow FN0 FN1 FN2 FN3 FN4 FN5 FN6 FN7 RWL PRE LDNB LDMB SAEN SAENB VBIAS
+ VFB ENB ENH RFN RBL RSO SAED DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 VDD VSS

* columns and replica
Xcol0 FN0 RWL PRE LDNB LDMB SAEN SAENB VBIAS DOUT0 VDD VSS sorfuse_rdcol
Xcol1 FN1 RWL PRE LDNB LDMB SAEN SAENB VBIAS DOUT1 VDD VSS sorfuse_rdcol
Xcol2 FN2 RWL PRE LDNB LDMB SAEN SAENB VBIAS DOUT2 VDD VSS sorfuse_rdcol
Xcol3 FN3 RWL PRE LDNB LDMB SAEN SAENB VBIAS DOUT3 VDD VSS sorfuse_rdcol
Xrep  VFB ENB ENH RFN RBL RSO VDD VSS sorfuse_rdrep
Xcol4 FN4 RWL PRE LDNB LDMB SAEN SAENB VBIAS DOUT4 VDD VSS sorfuse_rdcol
Xcol5 FN5 RWL PRE LDNB LDMB SAEN SAENB VBIAS DOUT5 VDD VSS sorfuse_rdcol
Xcol6 FN6 RWL PRE LDNB LDMB SAEN SAENB VBIAS DOUT6 VDD VSS sorfuse_rdcol
Xcol7 FN7 RWL PRE LDNB LDMB SAEN SAENB VBIAS DOUT7 VDD VSS sorfuse_rdcol

* sense enable return at the far end
Xend SAEN SAED VDD VSS sorfuse_rdend

* line wires along the row, about 90 um
Xwrwl  RWL   VSS cparasitic C=22f
Xwpre  PRE   VSS cparasitic C=17f
Xwldn  LDNB  VSS cparasitic C=17f
Xwldm  LDMB  VSS cparasitic C=17f
Xwsaen SAEN  VSS cparasitic C=17f
Xwsaeb SAENB VSS cparasitic C=17f

.ends sorfuse_rdrow
