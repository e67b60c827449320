.subckt rx_bit pad padp padn ck ckb code6 code5 code4 code3 code2 code1 code0 te4 te3 te2 te1 te0
+ to4 to3 to2 to1 to0 vt4 vt3 vt2 vt1 vt0 cal_en ref_sel term_en rst q0 q1 q2 q3 q4 q5 q6 q7 ck2o
+ vdd_fe vdd_slc vdd_dmx vdd_dsk vss

* OUTPUT TIMING
* Rising edges of the deskewed CK (ckd) are counted from 0, the first one after the retimed
* reset (rst_div) falls. rst_div falls about 20 ps (tt) after the second rising edge of ckd
* that finds rst low, so edge 0 comes two or three periods after the release of rst.
* E(k) is the bit that the even slicer decides at rising edge k, O(k) the bit that the odd
* slicer decides at the falling edge after it. ck2o rises about 96 ps (tt) after rising
* edges 1, 5, 9 and so on. q0 to q7 change about 55 ps after every rising edge of ck2o and
* are captured at the next falling edge of ck2o. Group p is the one captured at the first
* falling edge of ck2o after rising edge 7+4p:
*
*   output  bit        slicer
*   q0      O(4p)      odd
*   q1      E(4p+1)    even
*   q2      O(4p+1)    odd
*   q3      E(4p+2)    even
*   q4      O(4p+2)    odd
*   q5      E(4p+3)    even
*   q6      O(4p+3)    odd
*   q7      E(4p+4)    even

* FRONT END
Xterm pad term_en vdd_fe vss rx_termination
Xref padp padn vt4 vt3 vt2 vt1 vt0 ref_sel vref vdd_fe vss rx_reference

* DESKEW
Xdsk_ck ck code6 code5 code4 code3 code2 code1 code0 ckd vdd_dsk vss clk_deskew
Xdsk_ckb ckb code6 code5 code4 code3 code2 code1 code0 ckbd vdd_dsk vss clk_deskew

* SLICERS AND LATCHES
* The even slicer takes the deskewed ckb, so it evaluates while CK is high.
Xslc_even pad vref cal_en ckbd te4 te3 te2 te1 te0 outp_even outn_even vdd_slc vss rx_slicer
Xslc_odd pad vref cal_en ckd to4 to3 to2 to1 to0 outp_odd outn_odd vdd_slc vss rx_slicer
Xlat_even outp_even outn_even q_even vdd_slc vss rx_sr_latch
Xlat_odd outp_odd outn_odd q_odd_latch vdd_slc vss rx_sr_latch

* ODD HOLD DELAY
* The odd decision reaches the 4 GHz demux while the master of its early-bit flop is still
* open. The delay holds the old bit past that close at ss_cold with doubled wire loads, and
* its second half matches the capture delay inside every rx_demux2, which gives the even
* phase its late capture.
Xhold_odd q_odd_latch q_odd vdd_dmx vss rx_hold_delay

* RESET RETIMING AND DIVIDERS
* The logic releases rst at any phase, so the retimer releases the dividers early in a high
* half of ckd. The retimer and the first divider take ckd and the retimer's own inversion of
* it (ckdb), never ckbd, whose edges can lie several picoseconds off at equal codes.
* The 2 GHz divider toggles on the falling edge of ck4, half a 4 GHz period away from the
* moment the first demux stage changes its outputs.
Xret rst ckd ckdb rst_div vdd_dmx vss rx_reset_retime
Xdiv4 ckd ckdb rst_div ck4 ck4b vdd_dmx vss rx_divider2
Xdiv2 ck4b ck4 rst_div ck2o ck2b vdd_dmx vss rx_divider2
* ckbd gets a copy of the gates that the retimer and the first divider put on ckd, so the two
* slicer clocks carry equal loads and their skew does not move with the retimer.
Xbal ckbd vdd_dmx vss rx_clock_balance

* DEMUX, 4 GHZ
Xdmx4_even q_even ck4 even_a even_b vdd_dmx vss rx_demux2
Xdmx4_odd q_odd ck4 odd_a odd_b vdd_dmx vss rx_demux2

* DEMUX, 2 GHZ
Xdmx2_odd_a odd_a ck2o q0 q4 vdd_dmx vss rx_demux2
Xdmx2_even_a even_a ck2o q1 q5 vdd_dmx vss rx_demux2
Xdmx2_odd_b odd_b ck2o q2 q6 vdd_dmx vss rx_demux2
Xdmx2_even_b even_b ck2o q3 q7 vdd_dmx vss rx_demux2

* WIRE LOADS
Cw_vref vref vss {0.15f*wire_scale}
Cw_ckd ckd vss {0.15f*wire_scale}
Cw_ckbd ckbd vss {0.15f*wire_scale}
Cw_ckdb ckdb vss {0.15f*wire_scale}
Cw_rst_div rst_div vss {0.15f*wire_scale}
Cw_outp_even outp_even vss {0.15f*wire_scale}
Cw_outn_even outn_even vss {0.15f*wire_scale}
Cw_outp_odd outp_odd vss {0.15f*wire_scale}
Cw_outn_odd outn_odd vss {0.15f*wire_scale}
Cw_q_even q_even vss {0.15f*wire_scale}
Cw_q_odd_latch q_odd_latch vss {0.15f*wire_scale}
Cw_ck4 ck4 vss {0.15f*wire_scale}
Cw_ck4b ck4b vss {0.15f*wire_scale}
Cw_ck2b ck2b vss {0.15f*wire_scale}
Cw_even_a even_a vss {0.15f*wire_scale}
Cw_even_b even_b vss {0.15f*wire_scale}
Cw_odd_a odd_a vss {0.15f*wire_scale}
Cw_odd_b odd_b vss {0.15f*wire_scale}

.ends rx_bit
