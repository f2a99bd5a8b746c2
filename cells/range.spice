.subckt range vdd vss vref pd out trimb ibp range

* COMPLEMENT
XIR range_n range vdd vss sg13g2_inv_1

* SECOND FEEDBACK BRANCH
* The switch sits at the pd end, where the loop holds 0.75 V, so its gate drive does not move
* with the signal. Its well is tied to pd to keep the body effect and the supply out of its resistance.
XR2 out branch vss rppd w=4u l=42.4u b=0                   ; 2.74 kOhm, with the switch 2.78 kOhm against Rf for 2.5 kOhm
XMSP pd range_n branch pd sg13_lv_pmos w=120u l=0.13u ng=24  ; 26 to 55 Ohm over corners, +-0.5 % of the branch
XMSN pd range branch vss sg13_lv_nmos w=20u l=0.13u ng=4     ; helps the PMOS at low supply

* SINK BOOST
* Two mirrors take ibp to a short-channel sink. The last pair stays at L = 4 um because its Early
* error falls with temperature as the main sink's does, so the boost keeps the sink's PTAT slope.
* MB1 is cascoded from vref, so its drain sits near the ibp diode's voltage rather than following
* the supply. Without the cascode the boost moved by 10 % between the slow and fast corners.
* Less boost current peaks the loop at fast (0.4 dB at 8 % less), so MB5 keeps about 340 uA typical.
XMB1 mb1_d ibp vss vss sg13_lv_nmos w=16u l=8u ng=16       ; 4 uA, the core's ibp diode finger
XMBC boost_p vref mb1_d vss sg13_lv_nmos w=4u l=1u ng=2    ; cascode, kept off pd, whose loop signal it would feed to the boost
XMBS boost_v range_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2  ; enable, common to both sides of the mirror
XMB2 boost_p boost_p boost_v vdd sg13_lv_pmos w=8u l=4u ng=8  ; diode, long for a low Early error
XMB3 boost_n boost_p boost_v vdd sg13_lv_pmos w=8u l=4u ng=8  ; 1:1
XMB4 boost_n boost_n vss vss sg13_lv_nmos w=4u l=4u ng=4     ; diode, 1 uA a finger
XMBO boost_n range_n vss vss sg13_lv_nmos w=1u l=0.13u       ; holds the sink off in the 25 kOhm range
XMB5 out boost_n vss vss sg13_lv_nmos w=305u l=4u ng=305      ; 340 uA typical, 235 uA with the main sink at slow full scale

* SECOND-STAGE SECTION
* M6b has M6's 1u x 2u finger and as many fingers as the boost is times the sink (8.6 at the
* slow corner, 8.8 typical), so M6 keeps its own current and Vsg6 stays where it is in the 25 kOhm
* range. The count follows the slow corner, where the offset is most sensitive to Vsg6 when hot.
XM6B out m6b_gate vdd vdd sg13_lv_pmos w=873u l=2u ng=873
* The gate switch is long, because its leakage flows into the first-stage output, where 12 nA
* shifts the offset by 0.5 mV.
XGN trimb range m6b_gate vss sg13_lv_nmos w=2u l=0.5u         ; joins the gate to the first stage
XGP trimb range_n m6b_gate vdd sg13_lv_pmos w=4u l=0.5u
XGOFF m6b_gate range vdd vdd sg13_lv_pmos w=0.5u l=1u         ; pulls the gate up in the 25 kOhm range

* M6B MILLER CAPACITOR
* M6b's 1746 um2 of gate far outweighs Cc, so driven through Rz and the gate switch alone the
* output stage turns inductive, and at full scale and -20 C the output resonates near 5 MHz
* (2.4 dB of peaking at slow). A capacitor of its own from out to M6b's gate damps it. In the
* 25 kOhm range both of its plates sit on out, so it loads nothing there.
XCB out miller_b cap_cmim w=36.5u l=36.5u                       ; 2 pF
XCBN miller_b range m6b_gate vss sg13_lv_nmos w=4u l=0.13u      ; joins it to M6b's gate
XCBP miller_b range_n m6b_gate vdd sg13_lv_pmos w=8u l=0.13u
XCON miller_b range_n out vss sg13_lv_nmos w=1u l=0.13u         ; parks it on out
XCOP miller_b range out vdd sg13_lv_pmos w=2u l=0.13u
.ends
