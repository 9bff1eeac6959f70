* trestle: two paths, their comparators, clock generator, bias and output buffers
.subckt trestle INP INN CLK RSTN VCM VREFP VREFN IBIAS TA3 TA2 TA1 TA0 TB3 TB2 TB1 TB0
+ DOUTA DOUTB DPHASE VDD VSS

xclock CLK RSTN pa1 pa1n pa1e pa2 pa2n stra pb1 pb1n pb1e pb2 pb2n strb dphase_core VDD VSS clockgen
xbias IBIAS iba ibb VDD VSS bias

* VCMI is VREFN: top plates and virtual grounds sit near 0.3 V
xpatha INP INN outpa outna da dab VCM VREFN VREFP VREFN iba pa1 pa1n pa1e pa2 pa2n TA3 TA2 TA1 TA0 VDD VSS path
xpathb INP INN outpb outnb db dbb VCM VREFN VREFP VREFN ibb pb1 pb1n pb1e pb2 pb2n TB3 TB2 TB1 TB0 VDD VSS path
xcompa outpa outna stra RSTN da dab VDD VSS comparator
xcompb outpb outnb strb RSTN db dbb VDD VSS comparator

xbufa da DOUTA VDD VSS outbuf
xbufb db DOUTB VDD VSS outbuf
xbufp dphase_core DPHASE VDD VSS outbuf

* wiring estimates: phase lines run to both halves of a path, the input to both paths
cwire_pa1 pa1 VSS 20f
cwire_pa1n pa1n VSS 20f
cwire_pa1e pa1e VSS 20f
cwire_pa2 pa2 VSS 20f
cwire_pa2n pa2n VSS 20f
cwire_pb1 pb1 VSS 20f
cwire_pb1n pb1n VSS 20f
cwire_pb1e pb1e VSS 20f
cwire_pb2 pb2 VSS 20f
cwire_pb2n pb2n VSS 20f
cwire_inp INP VSS 15f
cwire_inn INN VSS 15f
.ends trestle
