.subckt wiring VDD VSS RFIN CP CN OUTP OUTN IREF PD IBCS IBCG IBCAS IBBUF

* supply decoupling on either side of the followers, which draw the largest current
xcleft VDD VSS cap_cmim w=30u l=28u
xcright VDD VSS cap_cmim w=22u l=28u
.ends wiring
