* The N side of the +1 parcel has one unit fewer than the P side.
.subckt integrator OUTP OUTN
XA P1TP P1BP cap_cmim w=2.5u l=2.5u
XB P1TP P1BP cap_cmim w=2.5u l=2.5u
XC P1TN P1BN cap_cmim w=2.5u l=2.5u
XD M2TP M2BP cap_cmim w=2.5u l=2.5u
XE M2TN M2BN cap_cmim w=2.5u l=2.5u
XF VGP OUTN cap_cmim w=10u l=10u
XG VGN OUTP cap_cmim w=10u l=10u
.ends integrator
