.subckt tcam_ctrl_latch vdd vss d open hold q
xmi1 dn d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2 dn d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum pass gate, the enable nets fan out to 54 latches
xmt1 dn open x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt2 dn hold x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo1 q x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo2 q x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clocked feedback, on only while closed
xmk1 x hold k1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk2 k1 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk3 x open k2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk4 k2 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tcam_ctrl_latch

.subckt tcam_ctrl_alatch vdd vss d open hold q qn
xmi1 dn d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2 dn d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt1 dn open x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt2 dn hold x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2x output, 8 decode inputs and about 10 fF of wire on each of addrl and addrn
xmo1 q x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmo2 q x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmk1 x hold k1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk2 k1 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk3 x open k2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk4 k2 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc1 qn q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmc2 qn q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends tcam_ctrl_alatch

.subckt tcam_ctrl_inv vdd vss a y
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends tcam_ctrl_inv

.subckt tcam_ctrl_dly vdd vss a y
* 0.5 um channel, more delay per stage for less charge than minimum stages
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends tcam_ctrl_dly

.subckt tcam_ctrl vdd vss clk se we addr0 addr1 addr2 addr3 key0 key1 key2 key3 key4 key5 key6 key7
+ key8 key9 key10 key11 key12 key13 key14 key15 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6
+ wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 wcare0 wcare1 wcare2 wcare3
+ wcare4 wcare5 wcare6 wcare7 wcare8 wcare9 wcare10 wcare11 wcare12 wcare13 wcare14 wcare15 trip
+ eval pre_n sae_n wpulse wen wen_n addrl0 addrl1 addrl2 addrl3 addrn0 addrn1 addrn2 addrn3 keyl0
+ keyl1 keyl2 keyl3 keyl4 keyl5 keyl6 keyl7 keyl8 keyl9 keyl10 keyl11 keyl12 keyl13 keyl14 keyl15
+ wdatal0 wdatal1 wdatal2 wdatal3 wdatal4 wdatal5 wdatal6 wdatal7 wdatal8 wdatal9 wdatal10 wdatal11
+ wdatal12 wdatal13 wdatal14 wdatal15 wcarel0 wcarel1 wcarel2 wcarel3 wcarel4 wcarel5 wcarel6
+ wcarel7 wcarel8 wcarel9 wcarel10 wcarel11 wcarel12 wcarel13 wcarel14 wcarel15

* CLOCK EDGE PULSE
xpd1 vdd vss clk cd1 tcam_ctrl_dly
xpd2 vdd vss cd1 cd2 tcam_ctrl_dly
xpd3 vdd vss cd2 clkd_n tcam_ctrl_dly

xmpu1 pulse_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpu2 pulse_n clkd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.26 um stack, the falling edge closes the latches
xmpu3 pulse_n clk pu1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmpu4 pu1 clkd_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* SEARCH OR WRITE
xlse vdd vss se open hold sel tcam_ctrl_latch
xlwe vdd vss we open hold wel tcam_ctrl_latch
xiwe vdd vss wel wel_n tcam_ctrl_inv
xmgo1 go_n sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgo2 go_n wel_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgo3 go_n sel go1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgo4 go1 wel_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xigo vdd vss go_n go tcam_ctrl_inv

* clk sits next to the output because it arrives last
xmst1 set_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmst2 set_n clkd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmst3 set_n go vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.26 um: 3-stack on the search path, falls within about one inverter delay
xmst4 set_n clk st1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmst5 st1 clkd_n st2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmst6 st2 go vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

xmws1 wset_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmws2 wset_n clkd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmws3 wset_n wel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmws4 wset_n clk ws1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmws5 ws1 clkd_n ws2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmws6 ws2 wel vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PHASE LATCH
* A set pulse that meets a held reset leaves phase low when the pulse ends, so a trip stuck high
* at power-up ends evaluation by itself.
* 1.68 um set pull-up, phase rising is on the search path
xmph1 phase set_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmph2 phase phase_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmph3 phase phase_n ph1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmph4 ph1 set_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpn1 phase_n rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpn2 phase_n phase vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpn3 phase_n phase pn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpn4 pn1 rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* EVAL BUFFER
* 1.26 um: drives the 6 um pull-up at a fanout of about 4
xmev1 eval1 phase vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmev2 eval1 phase vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmev3 eval eval1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* strong pull-up into 17 driver inputs and wire, eval rising starts the search lines
xmev4 eval eval1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* PRECHARGE BUFFER
* 1.5 um: pre_n must rise ahead of eval
xmpr1 pre1 phase vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpr2 pre1 phase vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak pull-down, precharge turns on after eval has fallen
xmpr3 pre_n pre1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* strong pull-up, precharge must be off before the search lines rise
xmpr4 pre_n pre1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* LATCH ENABLE
* hold and open each carry 108 gates of the 54 latches, about 60 fF with wire
* 2 um pull-ups, hold rising closes the latches, the 1 um stack only reopens them
xmho1 hold pulse_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmho2 hold phase_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmho3 hold wbusy_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmho4 hold pulse_n ho1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmho5 ho1 phase_n ho2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmho6 ho2 wbusy_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 3 um pull-down, open falling turns off the pass nfets
xmop1 open hold vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmop2 open hold vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SAE DRIVER
* One stage after the trip inverter, so rml has fallen little further when the
* tails conduct: 6 um pull-down into the 16 tails and resets. The old three
* stages let rml fall to 0.05 V at the latch's start on a half-rate ramp at ss
* (trip_path block deck). 8 um and a 1.5 um pull-up gave the same margins and
* 0.09 fJ/bit more; the weak pull-up only resets the sense amplifiers.
xmsa5 sae_n trip vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsa6 sae_n trip vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PHASE RESET DELAY
* six minimum stages, about 0.35 ns from sae_n to phase at tt for the latches to resolve
xrd1 vdd vss sae_n rd1 tcam_ctrl_inv
xrd2 vdd vss rd1 rd2 tcam_ctrl_inv
xrd3 vdd vss rd2 rd3 tcam_ctrl_inv
xrd4 vdd vss rd3 rd4 tcam_ctrl_inv
xrd5 vdd vss rd4 rd5 tcam_ctrl_inv
xrd6 vdd vss rd5 rst_n tcam_ctrl_inv

* WRITE LATCH
xmwq1 wq wset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmwq2 wq wq_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.26 um stack, wq falling ends wen
xmwq3 wq wq_n wq1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmwq4 wq1 wset_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* 0.84 um, reset edge
xmwn1 wq_n wrst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmwn2 wq_n wq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwn3 wq_n wq wn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmwn4 wn1 wrst_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* WRITE PULSE WIDTH
* seven long stages and one short, about 1.0 ns at tt and 0.77 ns at ff
xwd1 vdd vss wq wd1 tcam_ctrl_dly
xwd2 vdd vss wd1 wd2 tcam_ctrl_dly
xwd3 vdd vss wd2 wd3 tcam_ctrl_dly
xwd4 vdd vss wd3 wd4 tcam_ctrl_dly
xwd5 vdd vss wd4 wd5 tcam_ctrl_dly
xwd6 vdd vss wd5 wd6 tcam_ctrl_dly
xwd7 vdd vss wd6 wd7 tcam_ctrl_dly
xwd8 vdd vss wd7 wdel tcam_ctrl_inv
xiwr vdd vss wdel wrst_n tcam_ctrl_inv

* WPULSE BUFFER
* wpulse rises after wen and falls on wdel, ahead of wq
xmwp1 wp1 wq_n wp0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmwp2 wp0 wdel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmwp3 wp1 wq_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwp4 wp1 wdel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiwp vdd vss wp1 wp2 tcam_ctrl_inv
* 1.5/2 um into 63 fF of word-line driver inputs and wire
xmwp5 wpulse wp2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmwp6 wpulse wp2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WRITE ENABLE
* 2x, drives the 7 um wen driver
xmwb1 wbusy_n wq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmwb2 wbusy_n wq vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmwb3 wbusy wbusy_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmwb4 wbusy wbusy_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* 3 um pull-down, wen must fall soon after wpulse, 143 fF of tri-state gates and wire each
xmwe1 wen wbusy_n vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmwe2 wen wbusy_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4 um pull-ups: wen_n rising disables the drivers
xmwe3 wen_n wbusy vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmwe4 wen_n wbusy vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT LATCHES
xladdr0 vdd vss addr0 open hold addrl0 addrn0 tcam_ctrl_alatch
xladdr1 vdd vss addr1 open hold addrl1 addrn1 tcam_ctrl_alatch
xladdr2 vdd vss addr2 open hold addrl2 addrn2 tcam_ctrl_alatch
xladdr3 vdd vss addr3 open hold addrl3 addrn3 tcam_ctrl_alatch
xlkey0 vdd vss key0 open hold keyl0 tcam_ctrl_latch
xlkey1 vdd vss key1 open hold keyl1 tcam_ctrl_latch
xlkey2 vdd vss key2 open hold keyl2 tcam_ctrl_latch
xlkey3 vdd vss key3 open hold keyl3 tcam_ctrl_latch
xlkey4 vdd vss key4 open hold keyl4 tcam_ctrl_latch
xlkey5 vdd vss key5 open hold keyl5 tcam_ctrl_latch
xlkey6 vdd vss key6 open hold keyl6 tcam_ctrl_latch
xlkey7 vdd vss key7 open hold keyl7 tcam_ctrl_latch
xlkey8 vdd vss key8 open hold keyl8 tcam_ctrl_latch
xlkey9 vdd vss key9 open hold keyl9 tcam_ctrl_latch
xlkey10 vdd vss key10 open hold keyl10 tcam_ctrl_latch
xlkey11 vdd vss key11 open hold keyl11 tcam_ctrl_latch
xlkey12 vdd vss key12 open hold keyl12 tcam_ctrl_latch
xlkey13 vdd vss key13 open hold keyl13 tcam_ctrl_latch
xlkey14 vdd vss key14 open hold keyl14 tcam_ctrl_latch
xlkey15 vdd vss key15 open hold keyl15 tcam_ctrl_latch
xlwdata0 vdd vss wdata0 open hold wdatal0 tcam_ctrl_latch
xlwdata1 vdd vss wdata1 open hold wdatal1 tcam_ctrl_latch
xlwdata2 vdd vss wdata2 open hold wdatal2 tcam_ctrl_latch
xlwdata3 vdd vss wdata3 open hold wdatal3 tcam_ctrl_latch
xlwdata4 vdd vss wdata4 open hold wdatal4 tcam_ctrl_latch
xlwdata5 vdd vss wdata5 open hold wdatal5 tcam_ctrl_latch
xlwdata6 vdd vss wdata6 open hold wdatal6 tcam_ctrl_latch
xlwdata7 vdd vss wdata7 open hold wdatal7 tcam_ctrl_latch
xlwdata8 vdd vss wdata8 open hold wdatal8 tcam_ctrl_latch
xlwdata9 vdd vss wdata9 open hold wdatal9 tcam_ctrl_latch
xlwdata10 vdd vss wdata10 open hold wdatal10 tcam_ctrl_latch
xlwdata11 vdd vss wdata11 open hold wdatal11 tcam_ctrl_latch
xlwdata12 vdd vss wdata12 open hold wdatal12 tcam_ctrl_latch
xlwdata13 vdd vss wdata13 open hold wdatal13 tcam_ctrl_latch
xlwdata14 vdd vss wdata14 open hold wdatal14 tcam_ctrl_latch
xlwdata15 vdd vss wdata15 open hold wdatal15 tcam_ctrl_latch
xlwcare0 vdd vss wcare0 open hold wcarel0 tcam_ctrl_latch
xlwcare1 vdd vss wcare1 open hold wcarel1 tcam_ctrl_latch
xlwcare2 vdd vss wcare2 open hold wcarel2 tcam_ctrl_latch
xlwcare3 vdd vss wcare3 open hold wcarel3 tcam_ctrl_latch
xlwcare4 vdd vss wcare4 open hold wcarel4 tcam_ctrl_latch
xlwcare5 vdd vss wcare5 open hold wcarel5 tcam_ctrl_latch
xlwcare6 vdd vss wcare6 open hold wcarel6 tcam_ctrl_latch
xlwcare7 vdd vss wcare7 open hold wcarel7 tcam_ctrl_latch
xlwcare8 vdd vss wcare8 open hold wcarel8 tcam_ctrl_latch
xlwcare9 vdd vss wcare9 open hold wcarel9 tcam_ctrl_latch
xlwcare10 vdd vss wcare10 open hold wcarel10 tcam_ctrl_latch
xlwcare11 vdd vss wcare11 open hold wcarel11 tcam_ctrl_latch
xlwcare12 vdd vss wcare12 open hold wcarel12 tcam_ctrl_latch
xlwcare13 vdd vss wcare13 open hold wcarel13 tcam_ctrl_latch
xlwcare14 vdd vss wcare14 open hold wcarel14 tcam_ctrl_latch
xlwcare15 vdd vss wcare15 open hold wcarel15 tcam_ctrl_latch

.ends tcam_ctrl
