* second-order loop filter with enable clamp and test tap
.subckt loop_filter vctrl vtest en vdd vss

* enable
xmenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ; minimum inverter, static signal
xmenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u

* zero
xr1 vctrl nz vss rppd w=2u l=7.7u ; 1 kohm at 260 ohm/sq
xc1a nz vss cap_cmim w=64.5u l=64.5u ; C1 is four 6.25 pF plates, 25 pF in all
xc1b nz vss cap_cmim w=64.5u l=64.5u
xc1c nz vss cap_cmim w=64.5u l=64.5u
xc1d nz vss cap_cmim w=64.5u l=64.5u

* ripple capacitor, drawn part of C2
xc2 vctrl vss cap_cmim w=14.1u l=14.1u ; 0.3 pF, the varactor network adds the rest

* clamp while en is low
* Long channel keeps the off leakage at fast and hot far below the pump's mismatch current.
xmclamp vctrl en_b vss vss sg13_lv_nmos w=1u l=0.5u

* test tap into the pad
* Over 1 Mohm keeps the pad's charging current under 0.4 uA in the last 40 ns of a run.
xrtap vctrl vtest vss rhigh w=0.5u l=470u ; 1.5 Mohm at about 1470 ohm/sq

* wire loads, 2 fF + 0.15 fF/um
cw_nz nz vss 2.3f
.ends loop_filter
