* Small integrator and comparator for the model bench's netlist reader.
* Unit 2.5 x 2.5 um: 9.375 fF of area and 0.4 fF of perimeter, 9.775 fF.
* +1 parcel: 2 units and 0.45 fF of wiring a side, 20.000 fF.
* -2 parcel: 4 units a side, 39.100 fF.
* C_I: one 10 um square (150 + 1.6 fF) and 1.0 fF of wiring a side, 152.6 fF.
* Wiring at the virtual grounds, not to the outputs: 2.0 fF a side.
* Comparator sampling capacitor: one 4 um square, 24 + 0.64 fF, 24.64 fF a side.

.subckt parcel_pair TOP BOTTOM
XU1 TOP BOTTOM cap_cmim w=2.5u l=2.5u
XU2 TOP BOTTOM cap_cmim w=2.5u l=2.5u
.ends parcel_pair

.subckt integrator VDD VSS OUTP OUTN VGP VGN
XA P1TP P1BP parcel_pair
XB P1TN P1BN parcel_pair
XC M2TP M2BP parcel_pair
XD M2TP M2BP parcel_pair
XE M2TN M2BN parcel_pair
XF M2BN M2TN cap_cmim w=2.5u l=2.5u ; bottom plate first
XG M2TN M2BN cap_cmim
+ w=2.5u l=2.5u
XI VGP OUTN cap_cmim w=10u l=10u
XJ VGN OUTP cap_cmim w=10u l=10u
XK VGP VSS sg13_lv_nmos w=1u l=0.13u
Cw0 P1TP P1BP 4.5e-16
Cw1 P1BN P1TN 0.45f
Cw2 OUTN VGP 1f
Cw3 VGN OUTP 1e-15
Cw4 VGP VSS 1.5e-15
Cw5 VGP VDD 0.5f
Cw6 VGN VSS 2f
Cw7 P1TP VSS 3f
.ends integrator

.subckt comparator VSS TOPP BOTP TOPN BOTN
XCSP TOPP BOTP cap_cmim w=4u l=4u
XCSN TOPN BOTN cap_cmim w=4u l=4u
XW TOPP VSS cparasitic c=5f
.ends comparator
