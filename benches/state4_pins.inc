* goldphase state 4 pins

vquad1 quad1 0 0
vquad0 quad0 0 0
vwa3 wa3 0 {vdd}
vwa2 wa2 0 0
vwa1 wa1 0 {vdd}
vwa0 wa0 0 {vdd}
vwb3 wb3 0 {vdd}
vwb2 wb2 0 0
vwb1 wb1 0 {vdd}
vwb0 wb0 0 {vdd}
