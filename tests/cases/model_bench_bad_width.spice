* A parcel unit whose width is not a number.
.subckt integrator VDD VSS
XU1 P1TP P1BP cap_cmim w=2.5q5 l=2.5u
.ends integrator
