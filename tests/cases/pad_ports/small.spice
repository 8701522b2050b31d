.subckt small Y A
+ EN VDD VSS NC
m1 Y A VSS VSS n
.ends
