* ----------------------------------------------------------------------------
* atalis_sram32x8.spice  32 x 8 SRAM macro, top level
* ----------------------------------------------------------------------------
.subckt atalis_sram32x8 clk ce we addr0 addr1 addr2 addr3 addr4
+ din0 din1 din2 din3 din4 din5 din6 din7 trim0 trim1 trim2
+ q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* ============================================================================
* Input registers
* ============================================================================

XFWE we    clk weq  weqb vdd vss input_flop
XFA0 addr0 clk a0q  a0qb vdd vss input_flop
XFA1 addr1 clk a1q  a1qb vdd vss input_flop
XFA2 addr2 clk a2q  a2qb vdd vss input_flop
XFA3 addr3 clk a3q  a3qb vdd vss input_flop
XFA4 addr4 clk a4q  a4qb vdd vss input_flop
XFD0 din0  clk d0q  d0qb vdd vss input_flop
XFD1 din1  clk d1q  d1qb vdd vss input_flop
XFD2 din2  clk d2q  d2qb vdd vss input_flop
XFD3 din3  clk d3q  d3qb vdd vss input_flop
XFD4 din4  clk d4q  d4qb vdd vss input_flop
XFD5 din5  clk d5q  d5qb vdd vss input_flop
XFD6 din6  clk d6q  d6qb vdd vss input_flop
XFD7 din7  clk d7q  d7qb vdd vss input_flop

* clock spine to 15 registers
CCLK clk vss 15f

* ============================================================================
* Control
* ============================================================================

XCTL clk ce weq a0q a0qb det pcb spcb fen wlenb rwl arm sae rdb0 rdb1 wr0 wr1 wlvdd vdd vss
+ timing_control

XFOOT avss fen vdd vss array_footer

* array source grid
CAVSS avss vss 50f

* ============================================================================
* Row decode
* ============================================================================

XPRE a1q a1qb a2q a2qb a3q a3qb a4q a4qb pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3
+ vdd vss predecoder

XWL0  pa0 pb0 wlenb wl0 wlvdd vdd vss wl_driver
XWL1  pa1 pb0 wlenb wl1 wlvdd vdd vss wl_driver
XWL2  pa2 pb0 wlenb wl2 wlvdd vdd vss wl_driver
XWL3  pa3 pb0 wlenb wl3 wlvdd vdd vss wl_driver
XWL4  pa0 pb1 wlenb wl4 wlvdd vdd vss wl_driver
XWL5  pa1 pb1 wlenb wl5 wlvdd vdd vss wl_driver
XWL6  pa2 pb1 wlenb wl6 wlvdd vdd vss wl_driver
XWL7  pa3 pb1 wlenb wl7 wlvdd vdd vss wl_driver
XWL8  pa0 pb2 wlenb wl8 wlvdd vdd vss wl_driver
XWL9  pa1 pb2 wlenb wl9 wlvdd vdd vss wl_driver
XWL10 pa2 pb2 wlenb wl10 wlvdd vdd vss wl_driver
XWL11 pa3 pb2 wlenb wl11 wlvdd vdd vss wl_driver
XWL12 pa0 pb3 wlenb wl12 wlvdd vdd vss wl_driver
XWL13 pa1 pb3 wlenb wl13 wlvdd vdd vss wl_driver
XWL14 pa2 pb3 wlenb wl14 wlvdd vdd vss wl_driver
XWL15 pa3 pb3 wlenb wl15 wlvdd vdd vss wl_driver

* gated driver rail
CWLV wlvdd vss 20f


* ============================================================================
* Array and replica
* ============================================================================

XARR bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14
+ bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 vdd avss vss sram_array

XREP rwl pcb arm trim0 trim1 trim2 det vdd avss vss replica_column

* ============================================================================
* Precharge
* ============================================================================

XPC0  bl0  blb0  pcb vdd precharge
XPC1  bl1  blb1  pcb vdd precharge
XPC2  bl2  blb2  pcb vdd precharge
XPC3  bl3  blb3  pcb vdd precharge
XPC4  bl4  blb4  pcb vdd precharge
XPC5  bl5  blb5  pcb vdd precharge
XPC6  bl6  blb6  pcb vdd precharge
XPC7  bl7  blb7  pcb vdd precharge
XPC8  bl8  blb8  pcb vdd precharge
XPC9  bl9  blb9  pcb vdd precharge
XPC10 bl10 blb10 pcb vdd precharge
XPC11 bl11 blb11 pcb vdd precharge
XPC12 bl12 blb12 pcb vdd precharge
XPC13 bl13 blb13 pcb vdd precharge
XPC14 bl14 blb14 pcb vdd precharge
XPC15 bl15 blb15 pcb vdd precharge

* ============================================================================
* Data path, bit i on columns 2i and 2i+1
* ============================================================================

XIO0 bl0  blb0  bl1  blb1  rdb0 rdb1 wr0 wr1 pcb d0q d0qb sa0 sab0 vdd vss column_io
XIO1 bl2  blb2  bl3  blb3  rdb0 rdb1 wr0 wr1 pcb d1q d1qb sa1 sab1 vdd vss column_io
XIO2 bl4  blb4  bl5  blb5  rdb0 rdb1 wr0 wr1 pcb d2q d2qb sa2 sab2 vdd vss column_io
XIO3 bl6  blb6  bl7  blb7  rdb0 rdb1 wr0 wr1 pcb d3q d3qb sa3 sab3 vdd vss column_io
XIO4 bl8  blb8  bl9  blb9  rdb0 rdb1 wr0 wr1 pcb d4q d4qb sa4 sab4 vdd vss column_io
XIO5 bl10 blb10 bl11 blb11 rdb0 rdb1 wr0 wr1 pcb d5q d5qb sa5 sab5 vdd vss column_io
XIO6 bl12 blb12 bl13 blb13 rdb0 rdb1 wr0 wr1 pcb d6q d6qb sa6 sab6 vdd vss column_io
XIO7 bl14 blb14 bl15 blb15 rdb0 rdb1 wr0 wr1 pcb d7q d7qb sa7 sab7 vdd vss column_io

XSA0 sa0 sab0 sae spcb do0 dob0 vdd vss sense_amp
XSA1 sa1 sab1 sae spcb do1 dob1 vdd vss sense_amp
XSA2 sa2 sab2 sae spcb do2 dob2 vdd vss sense_amp
XSA3 sa3 sab3 sae spcb do3 dob3 vdd vss sense_amp
XSA4 sa4 sab4 sae spcb do4 dob4 vdd vss sense_amp
XSA5 sa5 sab5 sae spcb do5 dob5 vdd vss sense_amp
XSA6 sa6 sab6 sae spcb do6 dob6 vdd vss sense_amp
XSA7 sa7 sab7 sae spcb do7 dob7 vdd vss sense_amp

XOL0 do0 dob0 q0 vdd vss output_latch
XOL1 do1 dob1 q1 vdd vss output_latch
XOL2 do2 dob2 q2 vdd vss output_latch
XOL3 do3 dob3 q3 vdd vss output_latch
XOL4 do4 dob4 q4 vdd vss output_latch
XOL5 do5 dob5 q5 vdd vss output_latch
XOL6 do6 dob6 q6 vdd vss output_latch
XOL7 do7 dob7 q7 vdd vss output_latch
.ends atalis_sram32x8
