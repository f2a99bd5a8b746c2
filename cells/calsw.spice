.subckt calsw vdd vss pd inn vref follow short

* S_IN
XMNIN pd follow inn vss sg13_lv_nmos w=1u l=0.13u        ; short l, small charge
XMPIN pd follow_n inn vdd sg13_lv_pmos w=4u l=0.13u      ; below 2.7k at 0.75 V, low noise
XMNFI follow_n follow vss vss sg13_lv_nmos w=0.5u l=0.13u  ; drive only
XMPFI follow_n follow vdd vdd sg13_lv_pmos w=1u l=0.13u    ; drive only

* S_SH
XMNSH inn short vref vss sg13_lv_nmos w=1u l=0.13u       ; short l, small charge
XMPSH inn short_n vref vdd sg13_lv_pmos w=4u l=0.13u     ; matches S_in, settles inn fast
XMNSI short_n short vss vss sg13_lv_nmos w=0.5u l=0.13u    ; drive only
XMPSI short_n short vdd vdd sg13_lv_pmos w=1u l=0.13u      ; drive only

.ends
