.subckt parcel_array P1TP P1BP P1TN P1BN M2TP M2BP M2TN M2BN VSS
* unit cap_cmim 2.5 x 2.5 um: 9.4 fF of area and 0.4 fF of perimeter; top plate first

* PLUS ONE PARCEL, P SIDE
XP1P01 P1TP P1BP cap_cmim w=2.5u l=2.5u
XP1P02 P1TP P1BP cap_cmim w=2.5u l=2.5u
XP1P03 P1TP P1BP cap_cmim w=2.5u l=2.5u
XP1P04 P1TP P1BP cap_cmim w=2.5u l=2.5u
XP1P05 P1TP P1BP cap_cmim w=2.5u l=2.5u
XP1P06 P1TP P1BP cap_cmim w=2.5u l=2.5u
XP1P07 P1TP P1BP cap_cmim w=2.5u l=2.5u
XP1P08 P1TP P1BP cap_cmim w=2.5u l=2.5u
XP1P09 P1TP P1BP cap_cmim w=2.5u l=2.5u
XP1P10 P1TP P1BP cap_cmim w=2.5u l=2.5u
XP1P11 P1TP P1BP cap_cmim w=2.5u l=2.5u
XP1P12 P1TP P1BP cap_cmim w=2.5u l=2.5u
XP1P13 P1TP P1BP cap_cmim w=2.5u l=2.5u
XP1P14 P1TP P1BP cap_cmim w=2.5u l=2.5u
XP1P15 P1TP P1BP cap_cmim w=2.5u l=2.5u
XP1P16 P1TP P1BP cap_cmim w=2.5u l=2.5u
XP1P17 P1TP P1BP cap_cmim w=2.5u l=2.5u
XP1P18 P1TP P1BP cap_cmim w=2.5u l=2.5u
XP1P19 P1TP P1BP cap_cmim w=2.5u l=2.5u
XP1P20 P1TP P1BP cap_cmim w=2.5u l=2.5u
XP1P21 P1TP P1BP cap_cmim w=2.5u l=2.5u
XP1P22 P1TP P1BP cap_cmim w=2.5u l=2.5u
XP1P23 P1TP P1BP cap_cmim w=2.5u l=2.5u
XP1P24 P1TP P1BP cap_cmim w=2.5u l=2.5u
XP1P25 P1TP P1BP cap_cmim w=2.5u l=2.5u

* PLUS ONE PARCEL, N SIDE
XP1N01 P1TN P1BN cap_cmim w=2.5u l=2.5u
XP1N02 P1TN P1BN cap_cmim w=2.5u l=2.5u
XP1N03 P1TN P1BN cap_cmim w=2.5u l=2.5u
XP1N04 P1TN P1BN cap_cmim w=2.5u l=2.5u
XP1N05 P1TN P1BN cap_cmim w=2.5u l=2.5u
XP1N06 P1TN P1BN cap_cmim w=2.5u l=2.5u
XP1N07 P1TN P1BN cap_cmim w=2.5u l=2.5u
XP1N08 P1TN P1BN cap_cmim w=2.5u l=2.5u
XP1N09 P1TN P1BN cap_cmim w=2.5u l=2.5u
XP1N10 P1TN P1BN cap_cmim w=2.5u l=2.5u
XP1N11 P1TN P1BN cap_cmim w=2.5u l=2.5u
XP1N12 P1TN P1BN cap_cmim w=2.5u l=2.5u
XP1N13 P1TN P1BN cap_cmim w=2.5u l=2.5u
XP1N14 P1TN P1BN cap_cmim w=2.5u l=2.5u
XP1N15 P1TN P1BN cap_cmim w=2.5u l=2.5u
XP1N16 P1TN P1BN cap_cmim w=2.5u l=2.5u
XP1N17 P1TN P1BN cap_cmim w=2.5u l=2.5u
XP1N18 P1TN P1BN cap_cmim w=2.5u l=2.5u
XP1N19 P1TN P1BN cap_cmim w=2.5u l=2.5u
XP1N20 P1TN P1BN cap_cmim w=2.5u l=2.5u
XP1N21 P1TN P1BN cap_cmim w=2.5u l=2.5u
XP1N22 P1TN P1BN cap_cmim w=2.5u l=2.5u
XP1N23 P1TN P1BN cap_cmim w=2.5u l=2.5u
XP1N24 P1TN P1BN cap_cmim w=2.5u l=2.5u
XP1N25 P1TN P1BN cap_cmim w=2.5u l=2.5u

* MINUS TWO PARCEL, P SIDE
XM2P01 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P02 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P03 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P04 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P05 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P06 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P07 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P08 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P09 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P10 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P11 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P12 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P13 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P14 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P15 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P16 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P17 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P18 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P19 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P20 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P21 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P22 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P23 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P24 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P25 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P26 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P27 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P28 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P29 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P30 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P31 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P32 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P33 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P34 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P35 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P36 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P37 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P38 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P39 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P40 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P41 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P42 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P43 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P44 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P45 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P46 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P47 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P48 M2TP M2BP cap_cmim w=2.5u l=2.5u
XM2P49 M2TP M2BP cap_cmim w=2.5u l=2.5u

* MINUS TWO PARCEL, N SIDE
XM2N01 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N02 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N03 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N04 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N05 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N06 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N07 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N08 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N09 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N10 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N11 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N12 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N13 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N14 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N15 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N16 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N17 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N18 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N19 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N20 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N21 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N22 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N23 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N24 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N25 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N26 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N27 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N28 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N29 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N30 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N31 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N32 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N33 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N34 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N35 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N36 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N37 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N38 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N39 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N40 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N41 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N42 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N43 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N44 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N45 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N46 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N47 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N48 M2TN M2BN cap_cmim w=2.5u l=2.5u
XM2N49 M2TN M2BN cap_cmim w=2.5u l=2.5u

* DUMMIES
* 8 fill the 12 x 13 centroid grid and 54 ring it, both plates at VSS
XD01 VSS VSS cap_cmim w=2.5u l=2.5u
XD02 VSS VSS cap_cmim w=2.5u l=2.5u
XD03 VSS VSS cap_cmim w=2.5u l=2.5u
XD04 VSS VSS cap_cmim w=2.5u l=2.5u
XD05 VSS VSS cap_cmim w=2.5u l=2.5u
XD06 VSS VSS cap_cmim w=2.5u l=2.5u
XD07 VSS VSS cap_cmim w=2.5u l=2.5u
XD08 VSS VSS cap_cmim w=2.5u l=2.5u
XD09 VSS VSS cap_cmim w=2.5u l=2.5u
XD10 VSS VSS cap_cmim w=2.5u l=2.5u
XD11 VSS VSS cap_cmim w=2.5u l=2.5u
XD12 VSS VSS cap_cmim w=2.5u l=2.5u
XD13 VSS VSS cap_cmim w=2.5u l=2.5u
XD14 VSS VSS cap_cmim w=2.5u l=2.5u
XD15 VSS VSS cap_cmim w=2.5u l=2.5u
XD16 VSS VSS cap_cmim w=2.5u l=2.5u
XD17 VSS VSS cap_cmim w=2.5u l=2.5u
XD18 VSS VSS cap_cmim w=2.5u l=2.5u
XD19 VSS VSS cap_cmim w=2.5u l=2.5u
XD20 VSS VSS cap_cmim w=2.5u l=2.5u
XD21 VSS VSS cap_cmim w=2.5u l=2.5u
XD22 VSS VSS cap_cmim w=2.5u l=2.5u
XD23 VSS VSS cap_cmim w=2.5u l=2.5u
XD24 VSS VSS cap_cmim w=2.5u l=2.5u
XD25 VSS VSS cap_cmim w=2.5u l=2.5u
XD26 VSS VSS cap_cmim w=2.5u l=2.5u
XD27 VSS VSS cap_cmim w=2.5u l=2.5u
XD28 VSS VSS cap_cmim w=2.5u l=2.5u
XD29 VSS VSS cap_cmim w=2.5u l=2.5u
XD30 VSS VSS cap_cmim w=2.5u l=2.5u
XD31 VSS VSS cap_cmim w=2.5u l=2.5u
XD32 VSS VSS cap_cmim w=2.5u l=2.5u
XD33 VSS VSS cap_cmim w=2.5u l=2.5u
XD34 VSS VSS cap_cmim w=2.5u l=2.5u
XD35 VSS VSS cap_cmim w=2.5u l=2.5u
XD36 VSS VSS cap_cmim w=2.5u l=2.5u
XD37 VSS VSS cap_cmim w=2.5u l=2.5u
XD38 VSS VSS cap_cmim w=2.5u l=2.5u
XD39 VSS VSS cap_cmim w=2.5u l=2.5u
XD40 VSS VSS cap_cmim w=2.5u l=2.5u
XD41 VSS VSS cap_cmim w=2.5u l=2.5u
XD42 VSS VSS cap_cmim w=2.5u l=2.5u
XD43 VSS VSS cap_cmim w=2.5u l=2.5u
XD44 VSS VSS cap_cmim w=2.5u l=2.5u
XD45 VSS VSS cap_cmim w=2.5u l=2.5u
XD46 VSS VSS cap_cmim w=2.5u l=2.5u
XD47 VSS VSS cap_cmim w=2.5u l=2.5u
XD48 VSS VSS cap_cmim w=2.5u l=2.5u
XD49 VSS VSS cap_cmim w=2.5u l=2.5u
XD50 VSS VSS cap_cmim w=2.5u l=2.5u
XD51 VSS VSS cap_cmim w=2.5u l=2.5u
XD52 VSS VSS cap_cmim w=2.5u l=2.5u
XD53 VSS VSS cap_cmim w=2.5u l=2.5u
XD54 VSS VSS cap_cmim w=2.5u l=2.5u
XD55 VSS VSS cap_cmim w=2.5u l=2.5u
XD56 VSS VSS cap_cmim w=2.5u l=2.5u
XD57 VSS VSS cap_cmim w=2.5u l=2.5u
XD58 VSS VSS cap_cmim w=2.5u l=2.5u
XD59 VSS VSS cap_cmim w=2.5u l=2.5u
XD60 VSS VSS cap_cmim w=2.5u l=2.5u
XD61 VSS VSS cap_cmim w=2.5u l=2.5u
XD62 VSS VSS cap_cmim w=2.5u l=2.5u

.ends parcel_array
