* ----------------------------------------------------------------------------
* timing_control.spice  self-timed access control
* ----------------------------------------------------------------------------
* The active state is a flop that captures ce on the rising clock edge. It is
* armed once the replica detector is seen low, stopped by the detector, and
* cleared a fixed delay after the stop.
.subckt timing_control clk ce weq a0q a0qb det pcb spcb fen wlenb rwl arm sae
+ rdb0 rdb1 wr0 wr1 wlvdd vdd vss

* ============================================================================
* Active flop with clear
* ============================================================================
* The path from the clock through actb, pcb and fen to wlenb and the wordline
* rail is sized for speed. Everything else is sized for leakage.

* clock phases
XPC1 ckb clk vdd vdd sg13_lv_pmos w=0.40u l=0.13u
XNC1 ckb clk vss vss sg13_lv_nmos w=0.30u l=0.13u
XPC2 ck  ckb vdd vdd sg13_lv_pmos w=0.45u l=0.18u
XNC2 ck  ckb vss vss sg13_lv_nmos w=0.20u l=0.13u

* master, mb = nand(m, clrb)
XNT1 ce  ckb m   vss sg13_lv_nmos w=0.15u l=0.13u
XPT1 ce  ck  m   vdd sg13_lv_pmos w=0.15u l=0.13u
XPM1 mb  m    vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XPM2 mb  clrb vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XNM1 mb  m    xm  vss sg13_lv_nmos w=0.40u l=0.13u
XNM2 xm  clrb vss vss sg13_lv_nmos w=0.40u l=0.13u
XPM3 mf  mb  vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XNM3 mf  mb  vss vss sg13_lv_nmos w=0.15u l=0.13u
XNT2 mf  ck  m   vss sg13_lv_nmos w=0.15u l=0.13u
XPT2 mf  ckb m   vdd sg13_lv_pmos w=0.15u l=0.13u

* slave, sb = nor(s, clr)
XNT3 mb  ck  s   vss sg13_lv_nmos w=0.60u l=0.13u
XPT3 mb  ckb s   vdd sg13_lv_pmos w=0.60u l=0.13u
XPS1 ys  s   vdd vdd sg13_lv_pmos w=1.20u l=0.18u
XPS2 sb  clr ys  vdd sg13_lv_pmos w=1.20u l=0.18u
XNS1 sb  s   vss vss sg13_lv_nmos w=0.15u l=0.13u
XNS2 sb  clr vss vss sg13_lv_nmos w=1.20u l=0.13u
XPS3 sf  sb  vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XNS3 sf  sb  vss vss sg13_lv_nmos w=0.15u l=0.13u
XNT4 sf  ckb s   vss sg13_lv_nmos w=0.15u l=0.13u
XPT4 sf  ck  s   vdd sg13_lv_pmos w=0.15u l=0.13u

* actb drives pcb, fen and the arming gates, about 45 fF. It idles high;
* a stacked pull-down leaked more than this single one, through the wide
* diffusion of its middle node.
XPA1 actb sb  vdd vdd sg13_lv_pmos w=2.00u l=0.13u
XNA1 actb sb  vss vss sg13_lv_nmos w=1.50u l=0.13u

* act, off the wordline path
XPA2 act  actb vdd vdd sg13_lv_pmos w=0.60u l=0.26u
XNA2 act  actb vss vss sg13_lv_nmos w=1.00u l=0.13u

* actw, the write drivers' own copy of act. act carries the stop's reset
* pull-up and foot, and through it the written line led the row by only
* 1 ps at sf_cold in a write after a read at the minimum cycle.
XPA3 actw actb vdd vdd sg13_lv_pmos w=1.20u l=0.18u  $ idles off
XNA3 actw actb vss vss sg13_lv_nmos w=0.50u l=0.13u

* ============================================================================
* Arming
* ============================================================================
* The access is armed once the detector has been seen low while active, so a
* detector still high from the access before can neither stop nor clear this
* one. Unarmed, the replica row stays off and the replica bitline is held at
* vdd (arm gates a second replica precharge device), which also frees a
* control that powers up active with the replica bitline low.

* arms = nor(actb, det)
XPR1 yr   actb vdd vdd sg13_lv_pmos w=0.60u l=0.13u
XPR2 arms det  yr  vdd sg13_lv_pmos w=0.60u l=0.13u
XNR1 arms actb vss vss sg13_lv_nmos w=0.30u l=0.13u
XNR2 arms det  vss vss sg13_lv_nmos w=0.30u l=0.13u

* armb = nor(arms, arm), arm = nor(actb, armb)
XPR3 yb   arms vdd vdd sg13_lv_pmos w=1.20u l=0.13u
XPR4 armb arm  yb  vdd sg13_lv_pmos w=1.20u l=0.13u
XNR3 armb arms vss vss sg13_lv_nmos w=0.40u l=0.13u
XNR4 armb arm  vss vss sg13_lv_nmos w=0.15u l=0.13u
XPR5 ya   actb vdd vdd sg13_lv_pmos w=0.80u l=0.13u
XPR6 arm  armb ya  vdd sg13_lv_pmos w=0.80u l=0.13u
XNR5 arm  actb vss vss sg13_lv_nmos w=0.60u l=0.13u
XNR6 arm  armb vss vss sg13_lv_nmos w=0.30u l=0.13u

* read and write arming, settled long before the detector fires
XPD1 rd   weq  vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XND1 rd   weq  vss vss sg13_lv_nmos w=0.20u l=0.13u
* rdarm = arm & rd & clrb, about 10 fF of gates in the stop and sense-enable
* stacks, falling on the clear to end sense enable. It must be at full level
* before the detector fires, or sense enable waits for it and the trim loses
* its hold on the split; with a 0.6/0.18 um pull-up and 0.6 um stack it was
* still at 0.74 vdd (tt) and 0.69 vdd (ss_cold) as the detector crossed.
XPQ1 rdarmb arm  vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XPQ2 rdarmb rd   vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XPQ7 rdarmb clrb vdd vdd sg13_lv_pmos w=0.60u l=0.13u
XNQ1 rdarmb arm  xq1 vss sg13_lv_nmos w=1.00u l=0.13u
XNQ2 xq1    rd   xq2 vss sg13_lv_nmos w=1.00u l=0.13u
XNQ7 xq2    clrb vss vss sg13_lv_nmos w=1.00u l=0.13u
XPQ8 rdarm  rdarmb vdd vdd sg13_lv_pmos w=2.00u l=0.18u  $ full 40 ps ahead of the detector, idles off
XNQ8 rdarm  rdarmb vss vss sg13_lv_nmos w=0.60u l=0.13u
XPQ3 yw   armb vdd vdd sg13_lv_pmos w=0.60u l=0.13u
XPQ4 wrarm rd  yw  vdd sg13_lv_pmos w=0.60u l=0.13u
XNQ3 wrarm armb vss vss sg13_lv_nmos w=0.60u l=0.13u
XNQ4 wrarm rd   vss vss sg13_lv_nmos w=0.15u l=0.13u

* ============================================================================
* Precharge release and footer enable
* ============================================================================

* pcb = nor(actb, stopd): 16 bitline precharges and the replica's, about
* 55 fF. Precharge returns once the stop has taken the wordline down, long
* before the active state clears. The release is on the wordline's path,
* so the stack is wide; it idles off with full supply across it, so both
* devices are a little longer than minimum, which halves their leakage.
XPP1 yp   actb  vdd vdd sg13_lv_pmos w=7.00u l=0.18u
XPP2 pcb  stopd yp  vdd sg13_lv_pmos w=7.00u l=0.18u
XNP1 pcb  actb  vss vss sg13_lv_nmos w=1.00u l=0.13u
XNP2 pcb  stopd vss vss sg13_lv_nmos w=1.50u l=0.13u

* fen: footer gate, about 50 fF
XPF1 fen  actb vdd vdd sg13_lv_pmos w=4.00u l=0.26u
XNF1 fen  actb vss vss sg13_lv_nmos w=1.50u l=0.13u

* spcb = nand(rab, saen): the amplifiers' own precharge, released for a read
* and held on through a write, returns only after sense enable has fallen
XPQ5 rab  act  vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XPQ6 rab  rd   vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XNQ5 rab  act  xq  vss sg13_lv_nmos w=0.30u l=0.13u
XNQ6 xq   rd   vss vss sg13_lv_nmos w=0.30u l=0.13u
XPE5 saen sae  vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XNE5 saen sae  vss vss sg13_lv_nmos w=0.15u l=0.13u
XPE6 spcb rab  vdd vdd sg13_lv_pmos w=0.60u l=0.18u
XPE7 spcb saen vdd vdd sg13_lv_pmos w=0.60u l=0.18u
XNE6 spcb rab  xk  vss sg13_lv_nmos w=0.60u l=0.13u
XNE7 xk   saen vss vss sg13_lv_nmos w=0.60u l=0.13u

* ============================================================================
* Wordline enable, rail and replica row
* ============================================================================

* rwlenb = nand(pcb, fen, rd), the replica row's enable. The replica serves
* reads alone, so a write leaves its bitline at vdd and its detector low.
XPW1 rwlenb pcb  vdd vdd sg13_lv_pmos w=0.60u l=0.13u
XPW2 rwlenb fen  vdd vdd sg13_lv_pmos w=0.60u l=0.13u
XPW0 rwlenb rd   vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XNW2 rwlenb pcb  xw2 vss sg13_lv_nmos w=2.00u l=0.13u
XNW3 xw2    fen  xw1 vss sg13_lv_nmos w=2.00u l=0.13u
XNW1 xw1    rd   vss vss sg13_lv_nmos w=2.00u l=0.13u

* wlenb = nand(pcb, fen, stopb): the rail waits for precharge release and the
* footer gate, and falls on the stop, which is the detector itself in a
* read. It also drives every row's kill device, so the selected row is
* pulled down directly at the stop and held down between accesses. Its stop
* pull-up ends a read, so it is wide.
XPW3 wlenb pcb   vdd vdd sg13_lv_pmos w=0.60u l=0.13u
XPW4 wlenb fen   vdd vdd sg13_lv_pmos w=0.60u l=0.13u
XPW9 wlenb stopb vdd vdd sg13_lv_pmos w=6.00u l=0.13u
XNWA wlenb pcb   xr1 vss sg13_lv_nmos w=3.00u l=0.13u
XNWB xr1   fen   xr2 vss sg13_lv_nmos w=3.00u l=0.13u
XNW9 xr2   stopb vss vss sg13_lv_nmos w=3.00u l=0.13u

* Wordline rail, the source of every wordline driver. The rail falls with
* the row at the stop, so the pass device never feeds the row against its
* kill device. The header idles off with full supply across it, so it is
* long.
XPH  wlvdd wlenb vdd vdd sg13_lv_pmos w=8.00u l=0.26u
XNH  wlvdd wlenb vss vss sg13_lv_nmos w=2.00u l=0.13u

* replica row, rwl = nor(rwlenb, armb, det): one strong stage after the
* enable against the rail and pass device of a real row, so the replica
* leads every row by about the detector's and sense enable's own delay.
* The detector ends it directly, a stop stage earlier than the rows, which
* shortens the replica bitline's time at ground.
XPRW1 yrw1 det    vdd  vdd sg13_lv_pmos w=3.00u l=0.13u
XPRW2 yrw2 armb   yrw1 vdd sg13_lv_pmos w=3.00u l=0.13u
XPRW3 rwl  rwlenb yrw2 vdd sg13_lv_pmos w=3.00u l=0.13u
XNRW1 rwl  rwlenb vss  vss sg13_lv_nmos w=0.60u l=0.13u
XNRW2 rwl  armb  vss  vss sg13_lv_nmos w=0.60u l=0.13u
XNRW3 rwl  det   vss  vss sg13_lv_nmos w=0.80u l=0.13u

* ============================================================================
* Stop and sense enable
* ============================================================================

* stop = act & (stop | rdarm & det | wrarm & detw), held until the active
* state ends. A read stops on the detector itself, a write after the write
* chain. The reset pull-up and the foot of the hold and write terms take act,
* so a disarm releases the stop at once rather than after wrarm or the
* detector falls. The read term has no foot since rdarm falls with the clear.
* act is used rather than arm because arm's rise must lead the detector and
* cannot take the extra load.
XPTC stopb act   vdd vdd sg13_lv_pmos w=2.00u l=0.13u
XPT6 yt1   stop  vdd vdd sg13_lv_pmos w=1.20u l=0.13u
XPT7 yt2   rdarm yt1 vdd sg13_lv_pmos w=1.20u l=0.13u
XPT8 yt2   det   yt1 vdd sg13_lv_pmos w=1.20u l=0.13u
XPT9 stopb wrarm yt2 vdd sg13_lv_pmos w=1.20u l=0.13u
XPTA stopb detw  yt2 vdd sg13_lv_pmos w=1.20u l=0.13u
XNT5 xt0   act   vss vss sg13_lv_nmos w=2.00u l=0.13u
XNT6 stopb stop  xt0 vss sg13_lv_nmos w=0.30u l=0.13u
XNT7 stopb det   xt2 vss sg13_lv_nmos w=3.00u l=0.13u
XNT8 xt2   rdarm vss vss sg13_lv_nmos w=3.00u l=0.13u
XNT9 stopb detw  xt3 vss sg13_lv_nmos w=1.50u l=0.13u
XNTA xt3   wrarm xt0 vss sg13_lv_nmos w=1.50u l=0.13u
XPTB stop stopb vdd vdd sg13_lv_pmos w=0.80u l=0.18u
XNTB stop stopb vss vss sg13_lv_nmos w=1.00u l=0.13u

* saeb = !(rdarm & (det | sae)): sense enable one gate after the detector,
* in parallel with the stop, and held by its own feedback once the replica
* bitline recovers, until the clear ends the read arming
XPE1 saeb rdarm vdd vdd sg13_lv_pmos w=1.50u l=0.13u
XPE2 ye   det   vdd vdd sg13_lv_pmos w=0.60u l=0.13u
XPE3 saeb sae   ye  vdd sg13_lv_pmos w=0.60u l=0.13u
XNE1 saeb det   xe  vss sg13_lv_nmos w=2.40u l=0.13u
XNE2 saeb sae   xe  vss sg13_lv_nmos w=0.30u l=0.13u
XNE3 xe   rdarm vss vss sg13_lv_nmos w=2.40u l=0.13u

* sae: 8 sense amplifiers at 3.4 fF and 15 fF of wire
XPE4 sae  saeb vdd vdd sg13_lv_pmos w=3.00u l=0.18u
XNE4 sae  saeb vss vss sg13_lv_nmos w=1.00u l=0.13u

* ============================================================================
* Write chain, precharge return and clear
* ============================================================================

* detw: the write stop, timed from the rail reaching its level. The first
* inverter trips near vdd minus a PMOS threshold. The rest is kept short,
* because the rail's rise and the stop latch's write side already hold the
* row up 0.53 ns (ss_cold), 0.43 ns (sf_cold) and 0.30 ns (fs_hot) past the
* flip. The last stage is strong, because a slow detw fights the stop
* latch's pull-up and delays the stop by as much again.
XPW5 dw1  wlvdd vdd vdd sg13_lv_pmos w=1.00u l=0.13u  $ trip high, idles on
XNW5 dw1  wlvdd vss vss sg13_lv_nmos w=0.15u l=0.13u  $ trip high, idles off
XPW6 dw2  dw1   vdd vdd sg13_lv_pmos w=0.30u l=0.18u  $ idles off, long
XNW6 dw2  dw1   vss vss sg13_lv_nmos w=0.30u l=0.13u
XPW7 dw3  dw2   vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XNW7 dw3  dw2   vss vss sg13_lv_nmos w=0.20u l=0.13u  $ idles off, narrow
XPW8 detw dw3   vdd vdd sg13_lv_pmos w=0.80u l=0.26u  $ sharp edge into the latch, long for leakage
XNW8 detw dw3   vss vss sg13_lv_nmos w=0.30u l=0.13u

* stopd: the stop delayed past the wordline's fall, for precharge; 0.36 ns
* at ss_cold, where the row is at half supply 0.15 ns after the stop
XPD2 sd1  stop vdd vdd sg13_lv_pmos w=0.60u l=0.13u
XND2 sd1  stop vss vss sg13_lv_nmos w=0.45u l=0.13u
XPD3 sd2  sd1  vdd vdd sg13_lv_pmos w=0.45u l=0.18u
XND3 sd2  sd1  vss vss sg13_lv_nmos w=0.60u l=0.13u
XPD4 sd3  sd2  vdd vdd sg13_lv_pmos w=0.60u l=0.13u
XND4 sd3  sd2  vss vss sg13_lv_nmos w=0.45u l=0.13u
XPD5 stopd sd3 vdd vdd sg13_lv_pmos w=1.20u l=0.18u
XND5 stopd sd3 vss vss sg13_lv_nmos w=1.20u l=0.13u

* clr = stopd & arm, so the clear follows the precharge's return by one gate
* and ends one gate after the disarm, two gates before the stop is released.
* clrb rises only once arm is low, so rdarm cannot return and fire sense
* enable a second time while the detector is still high. stopd falls long
* before the next access is armed. The clear sets the sense-enable pulse,
* which must outlast the amplifier and output latch, about 0.5 ns at ss_cold.
XPK2 clrb stopd vdd vdd sg13_lv_pmos w=0.60u l=0.13u
XPK4 clrb arm   vdd vdd sg13_lv_pmos w=1.00u l=0.13u
XNK2 clrb stopd xc  vss sg13_lv_nmos w=1.50u l=0.13u
XNK4 xc   arm   vss vss sg13_lv_nmos w=1.50u l=0.13u
XPK3 clr  clrb vdd vdd sg13_lv_pmos w=1.20u l=0.18u
XNK3 clr  clrb vss vss sg13_lv_nmos w=1.00u l=0.13u

* ============================================================================
* Column select
* ============================================================================

* rdb0 = we | a0, rdb1 = we | !a0; both read muxes stay off during a write
XPS01 yo0  weq  vdd vdd sg13_lv_pmos w=0.30u l=0.26u
XPS02 rn0  a0q  yo0 vdd sg13_lv_pmos w=0.30u l=0.26u
XNS01 rn0  weq  vss vss sg13_lv_nmos w=0.15u l=0.13u
XNS02 rn0  a0q  vss vss sg13_lv_nmos w=0.15u l=0.13u
XPS03 rdb0 rn0  vdd vdd sg13_lv_pmos w=1.00u l=0.26u
XNS03 rdb0 rn0  vss vss sg13_lv_nmos w=0.50u l=0.13u
XPS11 yo1  weq  vdd vdd sg13_lv_pmos w=0.30u l=0.26u
XPS12 rn1  a0qb yo1 vdd sg13_lv_pmos w=0.30u l=0.26u
XNS11 rn1  weq  vss vss sg13_lv_nmos w=0.15u l=0.13u
XNS12 rn1  a0qb vss vss sg13_lv_nmos w=0.15u l=0.13u
XPS13 rdb1 rn1  vdd vdd sg13_lv_pmos w=1.00u l=0.26u
XNS13 rdb1 rn1  vss vss sg13_lv_nmos w=0.50u l=0.13u

* wr0 = act & we & !a0 & !stop, wr1 = act & we & a0 & !stop: the driver is
* on one gate after the active state, ahead of the row, and off at the stop,
* four gates before precharge returns. actw arrives last, so it is nearest
* the output. wr0 and wr1 each drive sixteen write-mux gates and eight clamps
* and idle low, so their pull-ups are 0.26 um long to cut the off current.
XPG01 wn0  actw  vdd  vdd sg13_lv_pmos w=0.30u l=0.13u
XPG02 wn0  weq   vdd  vdd sg13_lv_pmos w=0.30u l=0.13u
XPG03 wn0  a0qb  vdd  vdd sg13_lv_pmos w=0.30u l=0.13u
XPG05 wn0  stopb vdd  vdd sg13_lv_pmos w=0.60u l=0.13u  $ ends the write
XNG01 wn0  actw  xg01 vss sg13_lv_nmos w=1.00u l=0.13u  $ four stacked into 5 um of pull-up
XNG02 xg01 weq   xg02 vss sg13_lv_nmos w=1.00u l=0.13u
XNG03 xg02 a0qb  xg03 vss sg13_lv_nmos w=1.00u l=0.13u
XNG05 xg03 stopb vss  vss sg13_lv_nmos w=1.00u l=0.13u
XPG04 wr0  wn0   vdd  vdd sg13_lv_pmos w=5.00u l=0.26u  $ about 35 fF, idles off
XNG04 wr0  wn0   vss  vss sg13_lv_nmos w=1.00u l=0.13u
XPG11 wn1  actw  vdd  vdd sg13_lv_pmos w=0.30u l=0.13u
XPG12 wn1  weq   vdd  vdd sg13_lv_pmos w=0.30u l=0.13u
XPG13 wn1  a0q   vdd  vdd sg13_lv_pmos w=0.30u l=0.13u
XPG15 wn1  stopb vdd  vdd sg13_lv_pmos w=0.60u l=0.13u  $ ends the write
XNG11 wn1  actw  xg11 vss sg13_lv_nmos w=1.00u l=0.13u  $ four stacked into 5 um of pull-up
XNG12 xg11 weq   xg12 vss sg13_lv_nmos w=1.00u l=0.13u
XNG13 xg12 a0q   xg13 vss sg13_lv_nmos w=1.00u l=0.13u
XNG15 xg13 stopb vss  vss sg13_lv_nmos w=1.00u l=0.13u
XPG14 wr1  wn1   vdd  vdd sg13_lv_pmos w=5.00u l=0.26u  $ about 35 fF, idles off
XNG14 wr1  wn1   vss  vss sg13_lv_nmos w=1.00u l=0.13u

* control wires
CPCB  pcb   vss 30f
CSPCB spcb  vss 10f
CFEN  fen   vss 10f
CWLEN wlenb vss 15f
CRWD  rwl   vss 5f
CSAE  sae   vss 15f
CWR0  wr0   vss 10f
CWR1  wr1   vss 10f
.ends timing_control
