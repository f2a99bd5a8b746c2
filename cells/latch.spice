.subckt latch vdd vss inp inm strobe cmp

* INPUT ISOLATION
* Equal internal caps take the pair's channel charge. Without them the unequal source
* impedances (1 pF at inp, 1 kOhm at inm) turn kick-back into more than 30 mV of offset.
XRINP inp gate_p vss rppd w=0.5u l=96u b=0     ; 50k, keeps kick-back off the source
XRINM inm gate_m vss rppd w=0.5u l=96u b=0     ; 50k, keeps kick-back off the source
XCINP gate_p vss cap_cmim w=26u l=26u          ; 1 pF, takes the pair's channel charge
XCINM gate_m vss cap_cmim w=26u l=26u          ; 1 pF, takes the pair's channel charge

* TAIL
XMTAIL tail strobe vss vss sg13_lv_nmos w=0.3u l=4u          ; few uA, pair stays in weak inversion

* INPUT PAIR
XMINP drain_set gate_p tail vss sg13_lv_nmos w=20u l=0.5u      ; 10 um2 for 1.7 mV sigma, high gm/ID
XMINM drain_reset gate_m tail vss sg13_lv_nmos w=20u l=0.5u    ; 10 um2 for 1.7 mV sigma, high gm/ID

* REGENERATION
XMNSET set_n reset_n drain_set vss sg13_lv_nmos w=2u l=0.3u     ; small, referred through the pair gain
XMNRST reset_n set_n drain_reset vss sg13_lv_nmos w=2u l=0.3u   ; small, referred through the pair gain
XMPSET set_n reset_n vdd vdd sg13_lv_pmos w=2u l=0.3u           ; small, referred through the pair gain
XMPRST reset_n set_n vdd vdd sg13_lv_pmos w=2u l=0.3u           ; small, referred through the pair gain

* PRECHARGE
XMPCS set_n strobe vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPCR reset_n strobe vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPDS drain_set strobe vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPDR drain_reset strobe vdd vdd sg13_lv_pmos w=1u l=0.13u

* HOLD
XSET hold hold_n set_n vdd vss sg13g2_nand2_1
XRST hold_n hold reset_n vdd vss sg13g2_nand2_1
XOUT cmp hold_n vdd vss sg13g2_inv_1

.ends
