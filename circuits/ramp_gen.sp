.subckt ramp_gen AVDD AVSS IREF VRST VOFS VDMP TRIM2 TRIM1 TRIM0 RST OFS EN15 EN14 EN13 EN12 EN11 EN10 EN9 EN8 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 RAMP VBN VBP VBT
XBIAS AVDD AVSS IREF TRIM2 TRIM1 TRIM0 VBN VBNC VBP VBPC VBT bias_mirror
XSINK AVDD AVSS VBN VBNC RAMP VDMP EN15 EN14 EN13 EN12 EN11 EN10 EN9 EN8 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 sink_array
XCORE AVDD AVSS RAMP VRST VOFS RST OFS ramp_core
.ends
