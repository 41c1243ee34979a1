* An integrator whose subcircuit is never closed.
.subckt integrator VDD VSS OUTP OUTN
XI VGP OUTN cap_cmim w=10u l=10u
