# OTA: DC gain short of the 60 dB typical target

The first cut reached 57 dB at tt under the path load (55 dB at ss_hot), which cleared the 50 dB row at every corner but missed the 60 dB budget at tt by 3 dB. The first stage was limited by the NMOS sinks (XM3, XM4), whose drain sits at the output-stage gate voltage of about 0.31 V, and the second stage by XM6 itself. Moving XM3 and XM4 from 2 to 4 um long and XM6 from 0.5 to 0.8 um gained only 2 dB. The sinks now carry self-biased NMOS cascodes (XMC3, XMC4 with XMBC in the reference), which fit under the 0.30 to 0.39 V first-stage output and bring the gain to 59.7 dB at tt and 57.2 dB at ss_hot. Until the tt figure reaches 60 dB the pole is pulled in by about 0.5% (5/A), which the trim range covers.
