.include clamp.sp
.include balun_core.sp
.include bias.sp
.include buffer.sp

.subckt satbalun VDD VSS RFIN IREF PD OUTP OUTN
xclamp VDD VSS RFIN clamp
xcore VDD VSS RFIN CP CN IBCS IBCG IBCAS balun_core
xbias VDD VSS IREF PD IBCS IBCG IBCAS IBBUF bias
xbuf VDD VSS CP CN OUTP OUTN IBBUF buffer

* routes between the blocks, which no leaf layout holds, estimated until a top level is drawn
xwrfin RFIN VSS cparasitic c=10f
xwcp CP VSS cparasitic c=10f
xwcn CN VSS cparasitic c=10f
xwoutp OUTP VSS cparasitic c=10f
xwoutn OUTN VSS cparasitic c=10f
.ends satbalun
