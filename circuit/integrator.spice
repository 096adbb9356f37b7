* Integrator with swap and reset
.subckt integrator_inv y a vdd vss
XMN y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum logic device
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS width for even edges
.ends integrator_inv

.subckt integrator_nor2 y a b vdd vss
XMN1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum logic device
XMN2 y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMN1
XMP1 p1 a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ two in series, doubled
XMP2 y b p1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as XMP1
.ends integrator_nor2

.subckt integrator_nor3 y a b c vdd vss
XMN1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum logic device
XMN2 y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMN1
XMN3 y c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMN1
XMP1 p1 a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ three in series, tripled
XMP2 p2 b p1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ as XMP1
XMP3 y c p2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ as XMP1
.ends integrator_nor3

.subckt integrator vdd vss oa ob outp outn chop hold int_rst vcm_out

* swap control
* The straight and crossed pairs never conduct together, because that would
* short the capacitors. Both stay open while the equalizer is on, because the
* all-on chopper of hold shorts the cascode sources and the OTA output
* resistance drops to a few hundred kOhm, which would bleed the state.
X1 chop_n chop vdd vss integrator_inv
X2 straight chop back_cross equal vdd vss integrator_nor3
X3 straight_n straight vdd vss integrator_inv
X4 back_straight straight_n vdd vss integrator_inv
X5 cross chop_n back_straight equal vdd vss integrator_nor3
X6 cross_n cross vdd vss integrator_inv
X7 back_cross cross_n vdd vss integrator_inv
X8 hold_n hold vdd vss integrator_inv
X9 rst_n int_rst vdd vss integrator_inv

* equalizer and hold capacitor control
* The hold capacitors reach the OTA outputs only after both swap pairs have
* opened, and the equalizer stays on until their switches are off again, so
* they only ever meet equal outputs and take no state at the reconnection.
* Between holds they are parked on vcm_out, which gives them a DC level and
* keeps the CM step small when they connect.
X10 equal_n hold back_share vdd vss integrator_nor2
X11 equal equal_n vdd vss integrator_inv
X12 share hold_n back_straight back_cross vdd vss integrator_nor3
X13 share_n share vdd vss integrator_inv
X14 back_share share_n vdd vss integrator_inv

* swap switches
XMN1 oa straight outp vss sg13_lv_nmos w=2u l=1u ng=1 $ long channel for its low threshold at mid-rail; 7.4 kOhm at ss 0 C (core_switch bench, schematic)
XMP1 oa straight_n outp vdd sg13_lv_pmos w=4u l=1u ng=1 $ as XMN1
XMN2 ob straight outn vss sg13_lv_nmos w=2u l=1u ng=1 $ as XMN1
XMP2 ob straight_n outn vdd sg13_lv_pmos w=4u l=1u ng=1 $ as XMN1
XMN3 oa cross outn vss sg13_lv_nmos w=2u l=1u ng=1 $ as XMN1
XMP3 oa cross_n outn vdd sg13_lv_pmos w=4u l=1u ng=1 $ as XMN1
XMN4 ob cross outp vss sg13_lv_nmos w=2u l=1u ng=1 $ as XMN1
XMP4 ob cross_n outp vdd sg13_lv_pmos w=4u l=1u ng=1 $ as XMN1

* output equalizer
* The OTA outputs are shorted while detached, so that they carry no
* differential charge back into the capacitors when hold ends.
XMN5 oa equal ob vss sg13_lv_nmos w=2u l=1u ng=1 $ as XMN1
XMP5 oa equal_n ob vdd sg13_lv_pmos w=4u l=1u ng=1 $ as XMN1

* hold capacitor switches
* Their charge goes into outputs that the equalizer still shorts, so it stays
* common mode and they need no dummies.
XMN7 oa share hold_a vss sg13_lv_nmos w=2u l=1u ng=1 $ as XMN1; its resistance in series with XC5 adds phase lead at the CM loop's crossover in hold, and twice the width lost 4.5 deg at ff 0 C (cmfb_loop bench, extracted)
XMP7 oa share_n hold_a vdd sg13_lv_pmos w=4u l=1u ng=1 $ as XMN7
XMN8 ob share hold_b vss sg13_lv_nmos w=2u l=1u ng=1 $ as XMN7
XMP8 ob share_n hold_b vdd sg13_lv_pmos w=4u l=1u ng=1 $ as XMN7

* hold capacitor park switches
XMN9 hold_a equal_n vcm_out vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum device; it has a whole half conversion to settle
XMP9 hold_a equal vcm_out vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as XMN9
XMN10 hold_b equal_n vcm_out vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as XMN9
XMP10 hold_b equal vcm_out vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as XMN9

* reset switch
XMN6 outp int_rst outn vss sg13_lv_nmos w=2u l=1u ng=1 $ long channel; 7.3 kOhm at ss 0 C against the 15 kOhm limit (core_switch bench, schematic)
XMP6 outp rst_n outn vdd sg13_lv_pmos w=4u l=1u ng=1 $ as XMN6

* integrating capacitors
XC1 outp outn cap_cmim w=65.8u l=65.8u $ 6.5 pF, scaled with the input pair's gm to keep the step per period; the anti-parallel pair balances the bottom-plate load
XC2 outn outp cap_cmim w=65.8u l=65.8u $ as XC1

* common-mode compensation
* These sit on the capacitor side, because any capacitor on the OTA side of the
* swap switches would share its charge with the integrator at every swap.
XC3 outp vss cap_cmim w=52u l=52u $ 4 pF per side makes the output the dominant pole of the CM loop
XC4 outn vss cap_cmim w=52u l=52u $ as XC3

* common-mode compensation in hold
XC5 hold_a vss cap_cmim w=26u l=26u $ 1 pF per side gives the CM loop 69 deg in hold at ff 0 C, its worst corner, and fits beside the rows (cmfb_loop bench, extracted)
XC6 hold_b vss cap_cmim w=26u l=26u $ as XC5
.ends integrator
