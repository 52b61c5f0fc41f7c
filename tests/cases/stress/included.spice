* two buffered inverters in a row, from the hierarchy's file
.include "hierarchy.spice"

.subckt included IN OUT VDD VSS
XA IN mid VDD VSS hierarchy
XB mid OUT VDD VSS hierarchy
.ends included
