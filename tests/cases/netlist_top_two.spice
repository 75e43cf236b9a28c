**.subckt first A
**.ends
**.subckt second B
**.ends
.end
