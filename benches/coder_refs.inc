* STEP REFERENCE
VRP vrefp_src 0 pwl(0 0 {trise} {vdd/2+0.125})
RRP vrefp_src vrefp 20
CRP vrefp 0 10p
VRN vrefn_src 0 pwl(0 0 {trise} {vdd/2-0.125})
RRN vrefn_src vrefn 20
CRN vrefn 0 10p
