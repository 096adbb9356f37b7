* Current-mode chopper demodulator
.subckt demod_inv y a vdd vss
XMN y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum logic device
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS width for even edges
.ends demod_inv

.subckt demod_driver y a vdd vss
XMN y a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ three times a logic device for four switch gates
XMP y a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ as XMN
.ends demod_driver

.subckt demod_nand3 y a b c vdd vss
XMN1 y a n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ three in series, doubled
XMN2 n1 b n2 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as XMN1
XMN3 n2 c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as XMN1
XMP1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum logic device
XMP2 y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as XMP1
XMP3 y c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ as XMP1
.ends demod_nand3

* y = not (a1 and b1 or a2 and b2)
.subckt demod_aoi22 y a1 b1 a2 b2 vdd vss
XMN1 y a1 n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ two in series, doubled
XMN2 n1 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as XMN1
XMN3 y a2 n2 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as XMN1
XMN4 n2 b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as XMN1
XMP1 p1 a1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ two in series, doubled
XMP2 p1 b1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as XMP1
XMP3 y a2 p1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as XMP1
XMP4 y b2 p1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as XMP1
.ends demod_aoi22

.subckt demod vdd vss ref0 ref1 sel chop hold fa fb sa sb ga gb boost_a boost_b pa pb qa qb

* reference mux
X1 sel_n sel vdd vss demod_inv
X2 ref_n ref0 sel_n ref1 sel vdd vss demod_aoi22
X3 ref ref_n vdd vss demod_inv

* polarity
X4 chop_n chop vdd vss demod_inv
X5 phase_n ref chop_n ref_n chop vdd vss demod_aoi22
X6 phase phase_n vdd vss demod_inv
X7 hold_n hold vdd vss demod_inv

* switch drivers
* Each side turns off only after the other side's PMOS gates have fallen, so
* both switch sets overlap at every edge and the current never floats.
X10 qx phase back_y hold_n vdd vss demod_nand3
X11 qx_n qx vdd vss demod_inv
X12 nx qx_n vdd vss demod_driver
X13 px nx vdd vss demod_driver
X14 back_x px vdd vss demod_inv
X20 qy phase_n back_x hold_n vdd vss demod_nand3
X21 qy_n qy vdd vss demod_inv
X22 ny qy_n vdd vss demod_driver
X23 py ny vdd vss demod_driver
X24 back_y py vdd vss demod_inv

* N chopper
XMN1 fa nx sa vss sg13_lv_nmos w=6u l=0.13u ng=1 $ 5 mV at 15 uA at ss 0 C (yield bench, schematic)
XMN2 fb nx sb vss sg13_lv_nmos w=6u l=0.13u ng=1 $ as XMN1
XMN3 fa ny sb vss sg13_lv_nmos w=6u l=0.13u ng=1 $ as XMN1
XMN4 fb ny sa vss sg13_lv_nmos w=6u l=0.13u ng=1 $ as XMN1

* cascode gate chopper
XMN5 boost_a nx ga vss sg13_lv_nmos w=1u l=0.5u ng=1 $ carries no DC; 0.5 um for a lower threshold at gates near 0.55 V
XMN6 boost_b nx gb vss sg13_lv_nmos w=1u l=0.5u ng=1 $ as XMN5
XMN7 boost_a ny gb vss sg13_lv_nmos w=1u l=0.5u ng=1 $ as XMN5
XMN8 boost_b ny ga vss sg13_lv_nmos w=1u l=0.5u ng=1 $ as XMN5

* P chopper
XMP1 pa px qa vdd sg13_lv_pmos w=16u l=0.13u ng=2 $ 5 mV at 15 uA at ss 0 C (yield bench, schematic)
XMP2 pb px qb vdd sg13_lv_pmos w=16u l=0.13u ng=2 $ as XMP1
XMP3 pa py qb vdd sg13_lv_pmos w=16u l=0.13u ng=2 $ as XMP1
XMP4 pb py qa vdd sg13_lv_pmos w=16u l=0.13u ng=2 $ as XMP1
.ends demod
