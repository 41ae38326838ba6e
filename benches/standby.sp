array standby bias and hold SNM
* ----------------------------------------------------------------------------
* standby.sp  array standby bias and hold SNM
* ----------------------------------------------------------------------------

.include cells/sram_array.spice

.param rbl = 100
.param rwl = 200

* ============================================================================
* Supply and footer
* ============================================================================

Vdd   vdd  0    {vdd}
Rfen  fen  0    {rwl}
Xfoot avss fen  vdd 0 array_footer

* array source grid
Cavss avss 0    50f

* ============================================================================
* Array
* ============================================================================

Xarr bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14
+ bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 vdd avss 0 sram_array

* static precharge
Rbl0   vdd bl0   {rbl}
Rblb0  vdd blb0  {rbl}
Rbl1   vdd bl1   {rbl}
Rblb1  vdd blb1  {rbl}
Rbl2   vdd bl2   {rbl}
Rblb2  vdd blb2  {rbl}
Rbl3   vdd bl3   {rbl}
Rblb3  vdd blb3  {rbl}
Rbl4   vdd bl4   {rbl}
Rblb4  vdd blb4  {rbl}
Rbl5   vdd bl5   {rbl}
Rblb5  vdd blb5  {rbl}
Rbl6   vdd bl6   {rbl}
Rblb6  vdd blb6  {rbl}
Rbl7   vdd bl7   {rbl}
Rblb7  vdd blb7  {rbl}
Rbl8   vdd bl8   {rbl}
Rblb8  vdd blb8  {rbl}
Rbl9   vdd bl9   {rbl}
Rblb9  vdd blb9  {rbl}
Rbl10  vdd bl10  {rbl}
Rblb10 vdd blb10 {rbl}
Rbl11  vdd bl11  {rbl}
Rblb11 vdd blb11 {rbl}
Rbl12  vdd bl12  {rbl}
Rblb12 vdd blb12 {rbl}
Rbl13  vdd bl13  {rbl}
Rblb13 vdd blb13 {rbl}
Rbl14  vdd bl14  {rbl}
Rblb14 vdd blb14 {rbl}
Rbl15  vdd bl15  {rbl}
Rblb15 vdd blb15 {rbl}

* wordline drivers holding low
Rwl0   wl0   0   {rwl}
Rwl1   wl1   0   {rwl}
Rwl2   wl2   0   {rwl}
Rwl3   wl3   0   {rwl}
Rwl4   wl4   0   {rwl}
Rwl5   wl5   0   {rwl}
Rwl6   wl6   0   {rwl}
Rwl7   wl7   0   {rwl}
Rwl8   wl8   0   {rwl}
Rwl9   wl9   0   {rwl}
Rwl10  wl10  0   {rwl}
Rwl11  wl11  0   {rwl}
Rwl12  wl12  0   {rwl}
Rwl13  wl13  0   {rwl}
Rwl14  wl14  0   {rwl}
Rwl15  wl15  0   {rwl}

* ============================================================================
* Replica column
* ============================================================================
* qb is tied high, so every replica cell holds a 0, as in the macro.

Xrep0  rbl vdd rwl rq0  vdd vdd avss 0 sram_cell
Xrep1  rbl vdd rwl rq1  vdd vdd avss 0 sram_cell
Xrep2  rbl vdd rwl rq2  vdd vdd avss 0 sram_cell
Xrep3  rbl vdd rwl rq3  vdd vdd avss 0 sram_cell
Xrep4  rbl vdd rwl rq4  vdd vdd avss 0 sram_cell
Xrep5  rbl vdd rwl rq5  vdd vdd avss 0 sram_cell
Xrep6  rbl vdd rwl rq6  vdd vdd avss 0 sram_cell
Xrep7  rbl vdd rwl rq7  vdd vdd avss 0 sram_cell
Xrep8  rbl vdd rwl rq8  vdd vdd avss 0 sram_cell
Xrep9  rbl vdd rwl rq9  vdd vdd avss 0 sram_cell
Xrep10 rbl vdd rwl rq10 vdd vdd avss 0 sram_cell
Xrep11 rbl vdd rwl rq11 vdd vdd avss 0 sram_cell
Xrep12 rbl vdd rwl rq12 vdd vdd avss 0 sram_cell
Xrep13 rbl vdd rwl rq13 vdd vdd avss 0 sram_cell
Xrep14 rbl vdd rwl rq14 vdd vdd avss 0 sram_cell
Xrep15 rbl vdd rwl rq15 vdd vdd avss 0 sram_cell

Rrbl   vdd rbl   {rbl}
Rrwl   rwl 0     {rwl}

* ============================================================================
* Cell under test
* ============================================================================

Xdut  hbl  hblb hwl q qb vdd avss 0 sram_cell
Rhbl  vdd  hbl  {rbl}
Rhblb vdd  hblb {rbl}
Rhwl  hwl  0    {rwl}

* forcing sources, switched in turn by altering the series resistors
Vfq   fq   0    0
Rfq   fq   q    1e12
Vfqb  fqb  0    0
Rfqb  fqb  qb   1e12

* The forced node pushes current through the on driver into avss, which
* would lift the standby bias well above its settled value. avss is
* therefore held at the value found by the operating point during the sweeps.
Vhold vhold 0   0
Rhold vhold avss 1e12

* ============================================================================
* Stored checkerboard
* ============================================================================
* A plain operating point ignores .ic, so the states are seeded with
* .nodeset on both nodes of every cell. Cell r_c holds a 1 where r + c is odd.

.nodeset v(q)=0 v(qb)={vdd}
.nodeset v(rq0)=0  v(rq1)=0  v(rq2)=0  v(rq3)=0  v(rq4)=0  v(rq5)=0  v(rq6)=0  v(rq7)=0
.nodeset v(rq8)=0  v(rq9)=0  v(rq10)=0 v(rq11)=0 v(rq12)=0 v(rq13)=0 v(rq14)=0 v(rq15)=0
.nodeset v(xarr.q0_0)=0           v(xarr.qb0_0)={vdd}      v(xarr.q0_1)={vdd}       v(xarr.qb0_1)=0
+        v(xarr.q0_2)=0           v(xarr.qb0_2)={vdd}      v(xarr.q0_3)={vdd}       v(xarr.qb0_3)=0
+        v(xarr.q0_4)=0           v(xarr.qb0_4)={vdd}      v(xarr.q0_5)={vdd}       v(xarr.qb0_5)=0
+        v(xarr.q0_6)=0           v(xarr.qb0_6)={vdd}      v(xarr.q0_7)={vdd}       v(xarr.qb0_7)=0
+        v(xarr.q0_8)=0           v(xarr.qb0_8)={vdd}      v(xarr.q0_9)={vdd}       v(xarr.qb0_9)=0
+        v(xarr.q0_10)=0          v(xarr.qb0_10)={vdd}     v(xarr.q0_11)={vdd}      v(xarr.qb0_11)=0
+        v(xarr.q0_12)=0          v(xarr.qb0_12)={vdd}     v(xarr.q0_13)={vdd}      v(xarr.qb0_13)=0
+        v(xarr.q0_14)=0          v(xarr.qb0_14)={vdd}     v(xarr.q0_15)={vdd}      v(xarr.qb0_15)=0
.nodeset v(xarr.q1_0)={vdd}       v(xarr.qb1_0)=0          v(xarr.q1_1)=0           v(xarr.qb1_1)={vdd}
+        v(xarr.q1_2)={vdd}       v(xarr.qb1_2)=0          v(xarr.q1_3)=0           v(xarr.qb1_3)={vdd}
+        v(xarr.q1_4)={vdd}       v(xarr.qb1_4)=0          v(xarr.q1_5)=0           v(xarr.qb1_5)={vdd}
+        v(xarr.q1_6)={vdd}       v(xarr.qb1_6)=0          v(xarr.q1_7)=0           v(xarr.qb1_7)={vdd}
+        v(xarr.q1_8)={vdd}       v(xarr.qb1_8)=0          v(xarr.q1_9)=0           v(xarr.qb1_9)={vdd}
+        v(xarr.q1_10)={vdd}      v(xarr.qb1_10)=0         v(xarr.q1_11)=0          v(xarr.qb1_11)={vdd}
+        v(xarr.q1_12)={vdd}      v(xarr.qb1_12)=0         v(xarr.q1_13)=0          v(xarr.qb1_13)={vdd}
+        v(xarr.q1_14)={vdd}      v(xarr.qb1_14)=0         v(xarr.q1_15)=0          v(xarr.qb1_15)={vdd}
.nodeset v(xarr.q2_0)=0           v(xarr.qb2_0)={vdd}      v(xarr.q2_1)={vdd}       v(xarr.qb2_1)=0
+        v(xarr.q2_2)=0           v(xarr.qb2_2)={vdd}      v(xarr.q2_3)={vdd}       v(xarr.qb2_3)=0
+        v(xarr.q2_4)=0           v(xarr.qb2_4)={vdd}      v(xarr.q2_5)={vdd}       v(xarr.qb2_5)=0
+        v(xarr.q2_6)=0           v(xarr.qb2_6)={vdd}      v(xarr.q2_7)={vdd}       v(xarr.qb2_7)=0
+        v(xarr.q2_8)=0           v(xarr.qb2_8)={vdd}      v(xarr.q2_9)={vdd}       v(xarr.qb2_9)=0
+        v(xarr.q2_10)=0          v(xarr.qb2_10)={vdd}     v(xarr.q2_11)={vdd}      v(xarr.qb2_11)=0
+        v(xarr.q2_12)=0          v(xarr.qb2_12)={vdd}     v(xarr.q2_13)={vdd}      v(xarr.qb2_13)=0
+        v(xarr.q2_14)=0          v(xarr.qb2_14)={vdd}     v(xarr.q2_15)={vdd}      v(xarr.qb2_15)=0
.nodeset v(xarr.q3_0)={vdd}       v(xarr.qb3_0)=0          v(xarr.q3_1)=0           v(xarr.qb3_1)={vdd}
+        v(xarr.q3_2)={vdd}       v(xarr.qb3_2)=0          v(xarr.q3_3)=0           v(xarr.qb3_3)={vdd}
+        v(xarr.q3_4)={vdd}       v(xarr.qb3_4)=0          v(xarr.q3_5)=0           v(xarr.qb3_5)={vdd}
+        v(xarr.q3_6)={vdd}       v(xarr.qb3_6)=0          v(xarr.q3_7)=0           v(xarr.qb3_7)={vdd}
+        v(xarr.q3_8)={vdd}       v(xarr.qb3_8)=0          v(xarr.q3_9)=0           v(xarr.qb3_9)={vdd}
+        v(xarr.q3_10)={vdd}      v(xarr.qb3_10)=0         v(xarr.q3_11)=0          v(xarr.qb3_11)={vdd}
+        v(xarr.q3_12)={vdd}      v(xarr.qb3_12)=0         v(xarr.q3_13)=0          v(xarr.qb3_13)={vdd}
+        v(xarr.q3_14)={vdd}      v(xarr.qb3_14)=0         v(xarr.q3_15)=0          v(xarr.qb3_15)={vdd}
.nodeset v(xarr.q4_0)=0           v(xarr.qb4_0)={vdd}      v(xarr.q4_1)={vdd}       v(xarr.qb4_1)=0
+        v(xarr.q4_2)=0           v(xarr.qb4_2)={vdd}      v(xarr.q4_3)={vdd}       v(xarr.qb4_3)=0
+        v(xarr.q4_4)=0           v(xarr.qb4_4)={vdd}      v(xarr.q4_5)={vdd}       v(xarr.qb4_5)=0
+        v(xarr.q4_6)=0           v(xarr.qb4_6)={vdd}      v(xarr.q4_7)={vdd}       v(xarr.qb4_7)=0
+        v(xarr.q4_8)=0           v(xarr.qb4_8)={vdd}      v(xarr.q4_9)={vdd}       v(xarr.qb4_9)=0
+        v(xarr.q4_10)=0          v(xarr.qb4_10)={vdd}     v(xarr.q4_11)={vdd}      v(xarr.qb4_11)=0
+        v(xarr.q4_12)=0          v(xarr.qb4_12)={vdd}     v(xarr.q4_13)={vdd}      v(xarr.qb4_13)=0
+        v(xarr.q4_14)=0          v(xarr.qb4_14)={vdd}     v(xarr.q4_15)={vdd}      v(xarr.qb4_15)=0
.nodeset v(xarr.q5_0)={vdd}       v(xarr.qb5_0)=0          v(xarr.q5_1)=0           v(xarr.qb5_1)={vdd}
+        v(xarr.q5_2)={vdd}       v(xarr.qb5_2)=0          v(xarr.q5_3)=0           v(xarr.qb5_3)={vdd}
+        v(xarr.q5_4)={vdd}       v(xarr.qb5_4)=0          v(xarr.q5_5)=0           v(xarr.qb5_5)={vdd}
+        v(xarr.q5_6)={vdd}       v(xarr.qb5_6)=0          v(xarr.q5_7)=0           v(xarr.qb5_7)={vdd}
+        v(xarr.q5_8)={vdd}       v(xarr.qb5_8)=0          v(xarr.q5_9)=0           v(xarr.qb5_9)={vdd}
+        v(xarr.q5_10)={vdd}      v(xarr.qb5_10)=0         v(xarr.q5_11)=0          v(xarr.qb5_11)={vdd}
+        v(xarr.q5_12)={vdd}      v(xarr.qb5_12)=0         v(xarr.q5_13)=0          v(xarr.qb5_13)={vdd}
+        v(xarr.q5_14)={vdd}      v(xarr.qb5_14)=0         v(xarr.q5_15)=0          v(xarr.qb5_15)={vdd}
.nodeset v(xarr.q6_0)=0           v(xarr.qb6_0)={vdd}      v(xarr.q6_1)={vdd}       v(xarr.qb6_1)=0
+        v(xarr.q6_2)=0           v(xarr.qb6_2)={vdd}      v(xarr.q6_3)={vdd}       v(xarr.qb6_3)=0
+        v(xarr.q6_4)=0           v(xarr.qb6_4)={vdd}      v(xarr.q6_5)={vdd}       v(xarr.qb6_5)=0
+        v(xarr.q6_6)=0           v(xarr.qb6_6)={vdd}      v(xarr.q6_7)={vdd}       v(xarr.qb6_7)=0
+        v(xarr.q6_8)=0           v(xarr.qb6_8)={vdd}      v(xarr.q6_9)={vdd}       v(xarr.qb6_9)=0
+        v(xarr.q6_10)=0          v(xarr.qb6_10)={vdd}     v(xarr.q6_11)={vdd}      v(xarr.qb6_11)=0
+        v(xarr.q6_12)=0          v(xarr.qb6_12)={vdd}     v(xarr.q6_13)={vdd}      v(xarr.qb6_13)=0
+        v(xarr.q6_14)=0          v(xarr.qb6_14)={vdd}     v(xarr.q6_15)={vdd}      v(xarr.qb6_15)=0
.nodeset v(xarr.q7_0)={vdd}       v(xarr.qb7_0)=0          v(xarr.q7_1)=0           v(xarr.qb7_1)={vdd}
+        v(xarr.q7_2)={vdd}       v(xarr.qb7_2)=0          v(xarr.q7_3)=0           v(xarr.qb7_3)={vdd}
+        v(xarr.q7_4)={vdd}       v(xarr.qb7_4)=0          v(xarr.q7_5)=0           v(xarr.qb7_5)={vdd}
+        v(xarr.q7_6)={vdd}       v(xarr.qb7_6)=0          v(xarr.q7_7)=0           v(xarr.qb7_7)={vdd}
+        v(xarr.q7_8)={vdd}       v(xarr.qb7_8)=0          v(xarr.q7_9)=0           v(xarr.qb7_9)={vdd}
+        v(xarr.q7_10)={vdd}      v(xarr.qb7_10)=0         v(xarr.q7_11)=0          v(xarr.qb7_11)={vdd}
+        v(xarr.q7_12)={vdd}      v(xarr.qb7_12)=0         v(xarr.q7_13)=0          v(xarr.qb7_13)={vdd}
+        v(xarr.q7_14)={vdd}      v(xarr.qb7_14)=0         v(xarr.q7_15)=0          v(xarr.qb7_15)={vdd}
.nodeset v(xarr.q8_0)=0           v(xarr.qb8_0)={vdd}      v(xarr.q8_1)={vdd}       v(xarr.qb8_1)=0
+        v(xarr.q8_2)=0           v(xarr.qb8_2)={vdd}      v(xarr.q8_3)={vdd}       v(xarr.qb8_3)=0
+        v(xarr.q8_4)=0           v(xarr.qb8_4)={vdd}      v(xarr.q8_5)={vdd}       v(xarr.qb8_5)=0
+        v(xarr.q8_6)=0           v(xarr.qb8_6)={vdd}      v(xarr.q8_7)={vdd}       v(xarr.qb8_7)=0
+        v(xarr.q8_8)=0           v(xarr.qb8_8)={vdd}      v(xarr.q8_9)={vdd}       v(xarr.qb8_9)=0
+        v(xarr.q8_10)=0          v(xarr.qb8_10)={vdd}     v(xarr.q8_11)={vdd}      v(xarr.qb8_11)=0
+        v(xarr.q8_12)=0          v(xarr.qb8_12)={vdd}     v(xarr.q8_13)={vdd}      v(xarr.qb8_13)=0
+        v(xarr.q8_14)=0          v(xarr.qb8_14)={vdd}     v(xarr.q8_15)={vdd}      v(xarr.qb8_15)=0
.nodeset v(xarr.q9_0)={vdd}       v(xarr.qb9_0)=0          v(xarr.q9_1)=0           v(xarr.qb9_1)={vdd}
+        v(xarr.q9_2)={vdd}       v(xarr.qb9_2)=0          v(xarr.q9_3)=0           v(xarr.qb9_3)={vdd}
+        v(xarr.q9_4)={vdd}       v(xarr.qb9_4)=0          v(xarr.q9_5)=0           v(xarr.qb9_5)={vdd}
+        v(xarr.q9_6)={vdd}       v(xarr.qb9_6)=0          v(xarr.q9_7)=0           v(xarr.qb9_7)={vdd}
+        v(xarr.q9_8)={vdd}       v(xarr.qb9_8)=0          v(xarr.q9_9)=0           v(xarr.qb9_9)={vdd}
+        v(xarr.q9_10)={vdd}      v(xarr.qb9_10)=0         v(xarr.q9_11)=0          v(xarr.qb9_11)={vdd}
+        v(xarr.q9_12)={vdd}      v(xarr.qb9_12)=0         v(xarr.q9_13)=0          v(xarr.qb9_13)={vdd}
+        v(xarr.q9_14)={vdd}      v(xarr.qb9_14)=0         v(xarr.q9_15)=0          v(xarr.qb9_15)={vdd}
.nodeset v(xarr.q10_0)=0          v(xarr.qb10_0)={vdd}     v(xarr.q10_1)={vdd}      v(xarr.qb10_1)=0
+        v(xarr.q10_2)=0          v(xarr.qb10_2)={vdd}     v(xarr.q10_3)={vdd}      v(xarr.qb10_3)=0
+        v(xarr.q10_4)=0          v(xarr.qb10_4)={vdd}     v(xarr.q10_5)={vdd}      v(xarr.qb10_5)=0
+        v(xarr.q10_6)=0          v(xarr.qb10_6)={vdd}     v(xarr.q10_7)={vdd}      v(xarr.qb10_7)=0
+        v(xarr.q10_8)=0          v(xarr.qb10_8)={vdd}     v(xarr.q10_9)={vdd}      v(xarr.qb10_9)=0
+        v(xarr.q10_10)=0         v(xarr.qb10_10)={vdd}    v(xarr.q10_11)={vdd}     v(xarr.qb10_11)=0
+        v(xarr.q10_12)=0         v(xarr.qb10_12)={vdd}    v(xarr.q10_13)={vdd}     v(xarr.qb10_13)=0
+        v(xarr.q10_14)=0         v(xarr.qb10_14)={vdd}    v(xarr.q10_15)={vdd}     v(xarr.qb10_15)=0
.nodeset v(xarr.q11_0)={vdd}      v(xarr.qb11_0)=0         v(xarr.q11_1)=0          v(xarr.qb11_1)={vdd}
+        v(xarr.q11_2)={vdd}      v(xarr.qb11_2)=0         v(xarr.q11_3)=0          v(xarr.qb11_3)={vdd}
+        v(xarr.q11_4)={vdd}      v(xarr.qb11_4)=0         v(xarr.q11_5)=0          v(xarr.qb11_5)={vdd}
+        v(xarr.q11_6)={vdd}      v(xarr.qb11_6)=0         v(xarr.q11_7)=0          v(xarr.qb11_7)={vdd}
+        v(xarr.q11_8)={vdd}      v(xarr.qb11_8)=0         v(xarr.q11_9)=0          v(xarr.qb11_9)={vdd}
+        v(xarr.q11_10)={vdd}     v(xarr.qb11_10)=0        v(xarr.q11_11)=0         v(xarr.qb11_11)={vdd}
+        v(xarr.q11_12)={vdd}     v(xarr.qb11_12)=0        v(xarr.q11_13)=0         v(xarr.qb11_13)={vdd}
+        v(xarr.q11_14)={vdd}     v(xarr.qb11_14)=0        v(xarr.q11_15)=0         v(xarr.qb11_15)={vdd}
.nodeset v(xarr.q12_0)=0          v(xarr.qb12_0)={vdd}     v(xarr.q12_1)={vdd}      v(xarr.qb12_1)=0
+        v(xarr.q12_2)=0          v(xarr.qb12_2)={vdd}     v(xarr.q12_3)={vdd}      v(xarr.qb12_3)=0
+        v(xarr.q12_4)=0          v(xarr.qb12_4)={vdd}     v(xarr.q12_5)={vdd}      v(xarr.qb12_5)=0
+        v(xarr.q12_6)=0          v(xarr.qb12_6)={vdd}     v(xarr.q12_7)={vdd}      v(xarr.qb12_7)=0
+        v(xarr.q12_8)=0          v(xarr.qb12_8)={vdd}     v(xarr.q12_9)={vdd}      v(xarr.qb12_9)=0
+        v(xarr.q12_10)=0         v(xarr.qb12_10)={vdd}    v(xarr.q12_11)={vdd}     v(xarr.qb12_11)=0
+        v(xarr.q12_12)=0         v(xarr.qb12_12)={vdd}    v(xarr.q12_13)={vdd}     v(xarr.qb12_13)=0
+        v(xarr.q12_14)=0         v(xarr.qb12_14)={vdd}    v(xarr.q12_15)={vdd}     v(xarr.qb12_15)=0
.nodeset v(xarr.q13_0)={vdd}      v(xarr.qb13_0)=0         v(xarr.q13_1)=0          v(xarr.qb13_1)={vdd}
+        v(xarr.q13_2)={vdd}      v(xarr.qb13_2)=0         v(xarr.q13_3)=0          v(xarr.qb13_3)={vdd}
+        v(xarr.q13_4)={vdd}      v(xarr.qb13_4)=0         v(xarr.q13_5)=0          v(xarr.qb13_5)={vdd}
+        v(xarr.q13_6)={vdd}      v(xarr.qb13_6)=0         v(xarr.q13_7)=0          v(xarr.qb13_7)={vdd}
+        v(xarr.q13_8)={vdd}      v(xarr.qb13_8)=0         v(xarr.q13_9)=0          v(xarr.qb13_9)={vdd}
+        v(xarr.q13_10)={vdd}     v(xarr.qb13_10)=0        v(xarr.q13_11)=0         v(xarr.qb13_11)={vdd}
+        v(xarr.q13_12)={vdd}     v(xarr.qb13_12)=0        v(xarr.q13_13)=0         v(xarr.qb13_13)={vdd}
+        v(xarr.q13_14)={vdd}     v(xarr.qb13_14)=0        v(xarr.q13_15)=0         v(xarr.qb13_15)={vdd}
.nodeset v(xarr.q14_0)=0          v(xarr.qb14_0)={vdd}     v(xarr.q14_1)={vdd}      v(xarr.qb14_1)=0
+        v(xarr.q14_2)=0          v(xarr.qb14_2)={vdd}     v(xarr.q14_3)={vdd}      v(xarr.qb14_3)=0
+        v(xarr.q14_4)=0          v(xarr.qb14_4)={vdd}     v(xarr.q14_5)={vdd}      v(xarr.qb14_5)=0
+        v(xarr.q14_6)=0          v(xarr.qb14_6)={vdd}     v(xarr.q14_7)={vdd}      v(xarr.qb14_7)=0
+        v(xarr.q14_8)=0          v(xarr.qb14_8)={vdd}     v(xarr.q14_9)={vdd}      v(xarr.qb14_9)=0
+        v(xarr.q14_10)=0         v(xarr.qb14_10)={vdd}    v(xarr.q14_11)={vdd}     v(xarr.qb14_11)=0
+        v(xarr.q14_12)=0         v(xarr.qb14_12)={vdd}    v(xarr.q14_13)={vdd}     v(xarr.qb14_13)=0
+        v(xarr.q14_14)=0         v(xarr.qb14_14)={vdd}    v(xarr.q14_15)={vdd}     v(xarr.qb14_15)=0
.nodeset v(xarr.q15_0)={vdd}      v(xarr.qb15_0)=0         v(xarr.q15_1)=0          v(xarr.qb15_1)={vdd}
+        v(xarr.q15_2)={vdd}      v(xarr.qb15_2)=0         v(xarr.q15_3)=0          v(xarr.qb15_3)={vdd}
+        v(xarr.q15_4)={vdd}      v(xarr.qb15_4)=0         v(xarr.q15_5)=0          v(xarr.qb15_5)={vdd}
+        v(xarr.q15_6)={vdd}      v(xarr.qb15_6)=0         v(xarr.q15_7)=0          v(xarr.qb15_7)={vdd}
+        v(xarr.q15_8)={vdd}      v(xarr.qb15_8)=0         v(xarr.q15_9)=0          v(xarr.qb15_9)={vdd}
+        v(xarr.q15_10)={vdd}     v(xarr.qb15_10)=0        v(xarr.q15_11)=0         v(xarr.qb15_11)={vdd}
+        v(xarr.q15_12)={vdd}     v(xarr.qb15_12)=0        v(xarr.q15_13)=0         v(xarr.qb15_13)={vdd}
+        v(xarr.q15_14)={vdd}     v(xarr.qb15_14)=0        v(xarr.q15_15)=0         v(xarr.qb15_15)={vdd}

* ============================================================================
* Standby state and hold curves
* ============================================================================

.control
set num_threads=1

op
let top = v(vdd)
set top = $&top
let bias = v(avss)
let half = (top - bias) / 2

* every cell still holds its seeded state
* A missing vector leaves a let unchanged, so each margin is unset first and
* the count must reach all 273 cells.
let held = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let sum = $r + $c
    let sign = 4*(sum/2 - floor(sum/2)) - 1
    unlet margin
    let margin = sign*(v(xarr.q{$r}_{$c}) - v(xarr.qb{$r}_{$c}))
    let held = held + (margin gt half)
  end
end
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  unlet margin
  let margin = top - v(rq$n)
  let held = held + (margin gt half)
end
unlet margin
let margin = v(qb) - v(q)
let held = held + (margin gt half)
let lost = 273 - held

if lost = 0
  let avss_mv = 1000*bias
  print avss_mv

  save q qb
  alter vhold dc = bias
  alter rhold = 1m

  * q forced
  alter rfq = 1m
  dc vfq 0 $top 2m
  wrdata vtc_q.dat v(qb)

  * qb forced
  alter rfq = 1e12
  alter rfqb = 1m
  dc vfqb 0 $top 2m
  wrdata vtc_qb.dat v(q)
else
  echo "error: $&lost cells lost their data in standby"
end
.endc

.end
