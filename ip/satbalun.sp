.include clamp.sp
.include balun_core.sp
.include bias.sp
.include buffer.sp
.include wiring.sp

.subckt satbalun VDD VSS RFIN IREF PD OUTP OUTN
xclamp VDD VSS RFIN clamp
xcore VDD VSS RFIN CP CN IBCS IBCG IBCAS balun_core
xbias VDD VSS IREF PD IBCS IBCG IBCAS IBBUF bias
xbuf VDD VSS CP CN OUTP OUTN IBBUF buffer
xwiring VDD VSS RFIN CP CN OUTP OUTN IREF PD IBCS IBCG IBCAS IBBUF wiring
.ends satbalun
