* NMOS switch for top plates and virtual ground at VCMI

.subckt nswitch A B EN VSS w_n=2u l_n=0.13u ng_n=1

* Default is the C1 top-plate size, 2 kohm at ss_cold with 3-sigma Vt
XM A EN B VSS sg13_lv_nmos w={w_n} l={l_n} ng={ng_n}
+ as={w_n/ng_n*(0.34u+(ng_n-1)*0.19u)} ad={w_n/ng_n*(0.34u+(ng_n-1)*0.19u)}
+ ps={2*(w_n/ng_n*(ng_n+1)/2+0.34u+(ng_n-1)*0.19u)} pd={2*(w_n/ng_n*(ng_n+1)/2+0.34u+(ng_n-1)*0.19u)}

.ends nswitch
