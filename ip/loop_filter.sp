* second-order loop filter with enable clamp and test tap
.subckt loop_filter vctrl vc1 vtest en vdd vss

* enable
xmenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ; minimum inverter, static signal
xmenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u

* zero
xr1 vctrl vc1 vss rppd w=4u l=6.65u ; 450 ohm with both contacts
* C1 is six 15 pF plates, 90 pF in all. The precharge block drives vc1 directly, because
* through R1 the time constant would be ten times longer.
xc1a vc1 vss cap_cmim w=100u l=100u
xc1b vc1 vss cap_cmim w=100u l=100u
xc1c vc1 vss cap_cmim w=100u l=100u
xc1d vc1 vss cap_cmim w=100u l=100u
xc1e vc1 vss cap_cmim w=100u l=100u
xc1f vc1 vss cap_cmim w=100u l=100u

* ripple capacitor, drawn part of C2
* The varactor network adds about 1 pF of its own and the varactors sit behind it. Near lock
* the detector's in-phase pulses stop short of the rails, with unequal swings on up and upb,
* so the switch gates and their dummies couple a few fC onto vctrl each cycle that do not
* cancel. 3 pF keeps that under the ripple row on the mismatch samples, and the loop
* calculation still gives 53.8 deg of phase margin or more.
xc2 vctrl vss cap_cmim w=44.7u l=44.7u ; 3 pF

* clamp while en is low
* Long channel keeps the off leakage at fast and hot far below the pump's mismatch current.
xmclamp vctrl en_b vss vss sg13_lv_nmos w=1u l=0.5u

* test tap into the pad
* Over 1 Mohm keeps the pad's charging current under 0.4 uA in the last 40 ns of a run.
xrtap vctrl vtest vss rhigh w=0.5u l=470u ; 1.5 Mohm at about 1470 ohm/sq

* wire loads, 2 fF + 0.15 fF/um
cw_en_b en_b vss 2.4f
cw_vc1 vc1 vss 2.6f
.ends loop_filter
