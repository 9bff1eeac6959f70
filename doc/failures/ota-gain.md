# OTA: DC gain short of the 60 dB typical target

The OTA reaches 57 dB at tt under the path load (55 dB at ss_hot), which clears the 50 dB row at every corner but misses the 60 dB budget at tt by 3 dB. The first stage is limited by the NMOS sinks (XM3, XM4), whose drain sits at the output-stage gate voltage of about 0.31 V, and the second stage by XM6 itself. Moving XM3 and XM4 from 2 to 4 um long and XM6 from 0.5 to 0.8 um gained only 2 dB. The likely fix is an NMOS cascode on XM3 and XM4, which the 0.31 to 0.39 V first-stage output leaves room for. It was not tried in this cut. Until then the pole is pulled in by about 0.7% (5/A), which the trim range covers.
