* ---------------------------------------------------------------------------
* sorfuse_bit.spice    one fuse bit: fuse and program driver
* ---------------------------------------------------------------------------
* The read column of the bit sits in the read row, so that the eight columns
* and their shared lines are one block.

.subckt sorfuse_bit SEL FN FSOURCE VDD VSS params: r_fresh=150 r_blown=10k blown=0 q_blow=1.5n
Xfuse FSOURCE FN efuse r_fresh={r_fresh} r_blown={r_blown} blown={blown} q_blow={q_blow}
Xprog SEL FN FSOURCE VDD VSS sorfuse_pgdrv
.ends sorfuse_bit
