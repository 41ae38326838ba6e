* ----------------------------------------------------------------------------
* timing_control.spice  self-timed access control
* ----------------------------------------------------------------------------
* The active state is a flop that captures ce on the rising clock edge and is
* cleared by the delayed replica detector, but only while it is set.
.subckt timing_control clk ce weq a0q a0qb det pcb fen wlenb sae rdb0 rdb1 wr0 wr1 wlvdd vdd vss

* ============================================================================
* Active flop with clear
* ============================================================================
* The path from the clock through actb, pcb and fen to wlenb and the wordline
* rail is sized for speed. Its wide drivers idle off with full supply across
* them, so they are 0.26 um long, which cuts their off current sixfold for
* about 40 percent of their drive. Everything else is sized for leakage.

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
XNS2 sb  clr vss vss sg13_lv_nmos w=0.15u l=0.13u
XPS3 sf  sb  vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XNS3 sf  sb  vss vss sg13_lv_nmos w=0.15u l=0.13u
XNT4 sf  ckb s   vss sg13_lv_nmos w=0.15u l=0.13u
XPT4 sf  ck  s   vdd sg13_lv_pmos w=0.15u l=0.13u

* actb drives the precharge and footer drivers, about 45 fF
XPA1 actb sb  vdd vdd sg13_lv_pmos w=1.00u l=0.13u
XNA1 actb sb  vss vss sg13_lv_nmos w=1.50u l=0.13u

* act, off the wordline path
XPA2 act  actb vdd vdd sg13_lv_pmos w=0.45u l=0.26u
XNA2 act  actb vss vss sg13_lv_nmos w=0.30u l=0.13u

* ============================================================================
* Precharge release and footer enable
* ============================================================================

* pcb = nand(actb, saen): 17 precharge groups and 8 sense-amplifier
* precharges, about 110 fF. The saen input holds precharge off until sense
* enable has fallen, so it returns only after the amplifiers are done.
XPP1 pcb  actb vdd vdd sg13_lv_pmos w=8.00u l=0.26u
XPP2 pcb  saen vdd vdd sg13_lv_pmos w=0.50u l=0.26u
XNP1 pcb  actb xp  vss sg13_lv_nmos w=3.00u l=0.13u
XNP2 xp   saen vss vss sg13_lv_nmos w=3.00u l=0.13u

* fen: footer gate, about 50 fF
XPF1 fen  actb vdd vdd sg13_lv_pmos w=4.00u l=0.26u
XNF1 fen  actb vss vss sg13_lv_nmos w=1.50u l=0.13u

* ============================================================================
* Wordline enable and rail
* ============================================================================

* stop = nand(det, rdact), low from a read's replica until the active state
* clears. It repeats the sense-enable gate so that the detector reaches the
* wordline through a light node, and both of its pull-downs idle off.
XPX1 stop det   vdd vdd sg13_lv_pmos w=0.60u l=0.13u
XPX2 stop rdact vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XNX1 stop det   xx  vss sg13_lv_nmos w=3.00u l=0.13u
XNX2 xx   rdact vss vss sg13_lv_nmos w=3.00u l=0.13u

* wlenb = nand(pcb, fen, stop): the wordline waits for precharge release and
* the footer gate. When the active state clears, fen falls one stage after
* actb and stop only four, so the wordline stays down. The node idles high, so its
* pull-ups cost no leakage and the stop one is wide, because it ends a read.
XPW1 wlenb pcb  vdd vdd sg13_lv_pmos w=0.50u l=0.13u
XPW2 wlenb fen  vdd vdd sg13_lv_pmos w=0.50u l=0.13u
XPW3 wlenb stop vdd vdd sg13_lv_pmos w=6.00u l=0.13u
XNW1 wlenb stop xw1 vss sg13_lv_nmos w=4.00u l=0.13u
XNW2 xw1   pcb  xw2 vss sg13_lv_nmos w=4.00u l=0.13u
XNW3 xw2   fen  vss vss sg13_lv_nmos w=4.00u l=0.13u

* Wordline rail, the source of every wordline driver; one row and the
* replica row draw from it. The rail has no pull-down of its own: the
* drivers' pull-downs end the wordline, and the rail follows the selected row
* down to a PMOS threshold. A full swing on every read, with a pull-down that
* fought the header while wlenb fell, cost about 0.1 pJ per read.
XPH  wlvdd wlenb vdd vdd sg13_lv_pmos w=8.00u l=0.26u

* wlen for the write gates
XPN  wlen wlenb vdd vdd sg13_lv_pmos w=0.30u l=0.26u
XNN  wlen wlenb vss vss sg13_lv_nmos w=0.30u l=0.13u

* ============================================================================
* Sense enable
* ============================================================================

* rd = !we
XPD1 rd weq vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XND1 rd weq vss vss sg13_lv_nmos w=0.15u l=0.13u

* read gate, settled long before the replica fires
XPQ1 rab  act vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XPQ2 rab  rd  vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XNQ1 rab  act xq  vss sg13_lv_nmos w=0.30u l=0.13u
XNQ2 xq   rd  vss vss sg13_lv_nmos w=0.30u l=0.13u
XPQ3 rdact rab vdd vdd sg13_lv_pmos w=0.45u l=0.26u
XNQ3 rdact rab vss vss sg13_lv_nmos w=0.30u l=0.13u

* sae = det & rdact, two stages from the detector because each gate there
* lets the real bitlines fall by another 100 mV; 8 sense amplifiers at
* 6.5 fF each and 15 fF of wire
XPE1 saeb det   vdd vdd sg13_lv_pmos w=0.60u l=0.13u
XPE2 saeb rdact vdd vdd sg13_lv_pmos w=0.60u l=0.13u
XNE1 saeb det   xe  vss sg13_lv_nmos w=3.00u l=0.13u
XNE2 xe   rdact vss vss sg13_lv_nmos w=3.00u l=0.13u
XPE4 sae  saeb vdd vdd sg13_lv_pmos w=6.00u l=0.18u
XNE4 sae  saeb vss vss sg13_lv_nmos w=2.00u l=0.13u

* saen, taken after sae itself so that precharge waits for its fall
XPE5 saen sae  vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XNE5 saen sae  vss vss sg13_lv_nmos w=0.15u l=0.13u

* ============================================================================
* Clear
* ============================================================================

* det_d: six inverters with weak 0.35 um pull-ups give the sense amplifier
* and the write pulse their time after the replica fires. The pull-downs stay
* minimum size, because NMOS off current rises with length in this kit and
* three of them idle off.
XPL1 dl1  det  vdd vdd sg13_lv_pmos w=0.15u l=0.35u
XNL1 dl1  det  vss vss sg13_lv_nmos w=0.15u l=0.13u
XPL2 dl2  dl1  vdd vdd sg13_lv_pmos w=0.15u l=0.35u
XNL2 dl2  dl1  vss vss sg13_lv_nmos w=0.15u l=0.13u
XPL3 dl3  dl2  vdd vdd sg13_lv_pmos w=0.15u l=0.35u
XNL3 dl3  dl2  vss vss sg13_lv_nmos w=0.15u l=0.13u
XPL4 dl4  dl3  vdd vdd sg13_lv_pmos w=0.15u l=0.35u
XNL4 dl4  dl3  vss vss sg13_lv_nmos w=0.15u l=0.13u
XPL5 dl5  dl4  vdd vdd sg13_lv_pmos w=0.15u l=0.35u
XNL5 dl5  dl4  vss vss sg13_lv_nmos w=0.15u l=0.13u
XPL6 detd dl5  vdd vdd sg13_lv_pmos w=0.15u l=0.35u
XNL6 detd dl5  vss vss sg13_lv_nmos w=0.15u l=0.13u

* clr = detd & act
XPK1 clrb detd vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XPK2 clrb act  vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XNK1 clrb detd xk  vss sg13_lv_nmos w=0.30u l=0.13u
XNK2 xk   act  vss vss sg13_lv_nmos w=0.30u l=0.13u
XPK3 clr  clrb vdd vdd sg13_lv_pmos w=0.45u l=0.26u
XNK3 clr  clrb vss vss sg13_lv_nmos w=0.30u l=0.13u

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

* wr0 = wlen & we & !a0, wr1 = wlen & we & a0
XPG01 wn0 wlen vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XPG02 wn0 weq  vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XPG03 wn0 a0qb vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XNG01 wn0 wlen xg01 vss sg13_lv_nmos w=0.60u l=0.13u
XNG02 xg01 weq xg02 vss sg13_lv_nmos w=0.60u l=0.13u
XNG03 xg02 a0qb vss vss sg13_lv_nmos w=0.60u l=0.13u
XPG04 wr0 wn0 vdd vdd sg13_lv_pmos w=2.40u l=0.40u
XNG04 wr0 wn0 vss vss sg13_lv_nmos w=1.00u l=0.13u
XPG11 wn1 wlen vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XPG12 wn1 weq  vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XPG13 wn1 a0q  vdd vdd sg13_lv_pmos w=0.30u l=0.13u
XNG11 wn1 wlen xg11 vss sg13_lv_nmos w=0.60u l=0.13u
XNG12 xg11 weq xg12 vss sg13_lv_nmos w=0.60u l=0.13u
XNG13 xg12 a0q  vss vss sg13_lv_nmos w=0.60u l=0.13u
XPG14 wr1 wn1 vdd vdd sg13_lv_pmos w=2.40u l=0.40u
XNG14 wr1 wn1 vss vss sg13_lv_nmos w=1.00u l=0.13u

* control wires
CPCB  pcb   vss 30f
CFEN  fen   vss 10f
CWLEN wlenb vss 15f
CSAE  sae   vss 15f
CWR0  wr0   vss 10f
CWR1  wr1   vss 10f
.ends timing_control
