* Transmission gate for bottom-plate nodes that swing around VCM

.subckt tgate A B EN ENB VDD VSS w_n=3u l_n=0.35u ng_n=1 w_p=5u l_p=0.18u ng_p=1

* Defaults are the C1 sampling sizes. At ss_cold the NMOS is faster at
* 0.35 um than at 0.13 um (halo implants) and slows sharply in fingers
* narrower than a few um, so keep its fingers long and wide.
XMN A EN B VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
+ as={w_n/ng_n*(0.34u+(ng_n-1)*0.19u)} ad={w_n/ng_n*(0.34u+(ng_n-1)*0.19u)}
+ ps={2*(w_n/ng_n*(ng_n+1)/2+0.34u+(ng_n-1)*0.19u)} pd={2*(w_n/ng_n*(ng_n+1)/2+0.34u+(ng_n-1)*0.19u)}

* PMOS carries the top of the range, 0.18 um gives the lowest R x Cgate there
XMP A ENB B VDD sg13_lv_pmos w={w_p} l={l_p} ng={ng_p}
+ as={w_p/ng_p*(0.34u+(ng_p-1)*0.19u)} ad={w_p/ng_p*(0.34u+(ng_p-1)*0.19u)}
+ ps={2*(w_p/ng_p*(ng_p+1)/2+0.34u+(ng_p-1)*0.19u)} pd={2*(w_p/ng_p*(ng_p+1)/2+0.34u+(ng_p-1)*0.19u)}

.ends tgate
