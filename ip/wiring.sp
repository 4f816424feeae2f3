.subckt wiring VDD VSS RFIN CP CN OUTP OUTN IREF PD IBCS IBCG IBCAS IBBUF

* supply decoupling, one plate beside the right follower and one under the bias
xcbuf VDD VSS cap_cmim w=20u l=30u
xcbias VDD VSS cap_cmim w=30u l=28u
.ends wiring
