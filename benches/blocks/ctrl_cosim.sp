nectile_ctrl co-simulation smoke test
* ==============================================================================
* ctrl_cosim.sp  Controller RTL co-simulated with kit buffers
* ==============================================================================

* ------------------------------------------------------------------------------
* Models
* ------------------------------------------------------------------------------
* signoff fills in $ROOT, the project's root.
.model ctrl     d_cosim     simulation="ivlng" sim_args=["$ROOT/build/ctrl/nectile_ctrl_cosim.vvp"] delay=1e-12
.model to_logic adc_bridge  in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model logic_dl d_buffer    rise_delay={tlogic} fall_delay={tlogic}
.model to_rail  dac_bridge  out_low=0 out_high={vdd} out_undef=0 t_rise=50e-12 t_fall=50e-12

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vbuf   vdd_buf  0  {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Read 0x2A, write 0x15, idle with we high, read 0x00. Each cycle's inputs
* are changed 1 ns into the previous high phase, while the latches are shut.
Vclk    clk_src    0  pulse(0 {vdd} 2.5n 0.1n 0.1n 2.4n 5n)
Ven     en_src     0  pwl(0 {vdd}  8.5n {vdd}  8.6n 0  13.5n 0  13.6n {vdd})
Vwe     we_src     0  pwl(0 0  3.5n 0  3.6n {vdd}  13.5n {vdd}  13.6n 0)
Vaddr5  addr5_src  0  pwl(0 {vdd}  3.5n {vdd}  3.6n 0  8.5n 0  8.6n {vdd}  13.5n {vdd}  13.6n 0)
Vaddr4  addr4_src  0  pwl(0 0  3.5n 0  3.6n {vdd}  13.5n {vdd}  13.6n 0)
Vaddr3  addr3_src  0  pwl(0 {vdd}  3.5n {vdd}  3.6n 0  8.5n 0  8.6n {vdd}  13.5n {vdd}  13.6n 0)
Vaddr2  addr2_src  0  pwl(0 0  3.5n 0  3.6n {vdd}  13.5n {vdd}  13.6n 0)
Vaddr1  addr1_src  0  pwl(0 {vdd}  3.5n {vdd}  3.6n 0  8.5n 0  8.6n {vdd}  13.5n {vdd}  13.6n 0)
Vaddr0  addr0_src  0  pwl(0 0  3.5n 0  3.6n {vdd}  13.5n {vdd}  13.6n 0)
Vdin31  din31_src  0  pwl(0 0  3.5n 0  3.6n {vdd}  8.5n {vdd}  8.6n 0  13.5n 0  13.6n {vdd})
Vdin30  din30_src  0  pwl(0 0  8.5n 0  8.6n {vdd})
Vdin29  din29_src  0  pwl(0 0  3.5n 0  3.6n {vdd}  8.5n {vdd}  8.6n 0  13.5n 0  13.6n {vdd})
Vdin28  din28_src  0  pwl(0 {vdd}  3.5n {vdd}  3.6n 0  8.5n 0  8.6n {vdd})
Vdin27  din27_src  0  pwl(0 0  8.5n 0  8.6n {vdd})
Vdin26  din26_src  0  pwl(0 0  3.5n 0  3.6n {vdd}  8.5n {vdd}  8.6n 0  13.5n 0  13.6n {vdd})
Vdin25  din25_src  0  pwl(0 {vdd}  3.5n {vdd}  3.6n 0  8.5n 0  8.6n {vdd})
Vdin24  din24_src  0  pwl(0 0  3.5n 0  3.6n {vdd}  8.5n {vdd}  8.6n 0  13.5n 0  13.6n {vdd})
Vdin23  din23_src  0  pwl(0 0  3.5n 0  3.6n {vdd}  8.5n {vdd}  8.6n 0  13.5n 0  13.6n {vdd})
Vdin22  din22_src  0  pwl(0 0  3.5n 0  3.6n {vdd})
Vdin21  din21_src  0  pwl(0 {vdd}  3.5n {vdd}  3.6n 0  13.5n 0  13.6n {vdd})
Vdin20  din20_src  0  pwl(0 {vdd}  3.5n {vdd}  3.6n 0  8.5n 0  8.6n {vdd})
Vdin19  din19_src  0  pwl(0 0  8.5n 0  8.6n {vdd})
Vdin18  din18_src  0  pwl(0 {vdd}  3.5n {vdd}  3.6n 0  13.5n 0  13.6n {vdd})
Vdin17  din17_src  0  pwl(0 0  3.5n 0  3.6n {vdd})
Vdin16  din16_src  0  pwl(0 0  3.5n 0  3.6n {vdd}  8.5n {vdd}  8.6n 0  13.5n 0  13.6n {vdd})
Vdin15  din15_src  0  pwl(0 0)
Vdin14  din14_src  0  pwl(0 {vdd}  3.5n {vdd}  3.6n 0  8.5n 0  8.6n {vdd}  13.5n {vdd}  13.6n 0)
Vdin13  din13_src  0  pwl(0 0)
Vdin12  din12_src  0  pwl(0 {vdd}  3.5n {vdd}  3.6n 0  8.5n 0  8.6n {vdd}  13.5n {vdd}  13.6n 0)
Vdin11  din11_src  0  pwl(0 0  3.5n 0  3.6n {vdd}  13.5n {vdd}  13.6n 0)
Vdin10  din10_src  0  pwl(0 {vdd}  8.5n {vdd}  8.6n 0)
Vdin9   din9_src   0  pwl(0 {vdd}  13.5n {vdd}  13.6n 0)
Vdin8   din8_src   0  pwl(0 0  3.5n 0  3.6n {vdd}  8.5n {vdd}  8.6n 0)
Vdin7   din7_src   0  pwl(0 0  3.5n 0  3.6n {vdd}  8.5n {vdd}  8.6n 0)
Vdin6   din6_src   0  pwl(0 {vdd}  3.5n {vdd}  3.6n 0  8.5n 0  8.6n {vdd}  13.5n {vdd}  13.6n 0)
Vdin5   din5_src   0  pwl(0 {vdd}  3.5n {vdd}  3.6n 0)
Vdin4   din4_src   0  pwl(0 {vdd}  13.5n {vdd}  13.6n 0)
Vdin3   din3_src   0  pwl(0 {vdd}  3.5n {vdd}  3.6n 0  8.5n 0  8.6n {vdd}  13.5n {vdd}  13.6n 0)
Vdin2   din2_src   0  pwl(0 0  3.5n 0  3.6n {vdd}  8.5n {vdd}  8.6n 0)
Vdin1   din1_src   0  pwl(0 0  3.5n 0  3.6n {vdd}  13.5n {vdd}  13.6n 0)
Vdin0   din0_src   0  pwl(0 0)

Xbclk    clk_src    0 0 vdd_buf vdd_buf clk    sky130_fd_sc_hd__buf_2
Xben     en_src     0 0 vdd_buf vdd_buf en     sky130_fd_sc_hd__buf_2
Xbwe     we_src     0 0 vdd_buf vdd_buf we     sky130_fd_sc_hd__buf_2
Xbaddr5  addr5_src  0 0 vdd_buf vdd_buf addr5  sky130_fd_sc_hd__buf_2
Xbaddr4  addr4_src  0 0 vdd_buf vdd_buf addr4  sky130_fd_sc_hd__buf_2
Xbaddr3  addr3_src  0 0 vdd_buf vdd_buf addr3  sky130_fd_sc_hd__buf_2
Xbaddr2  addr2_src  0 0 vdd_buf vdd_buf addr2  sky130_fd_sc_hd__buf_2
Xbaddr1  addr1_src  0 0 vdd_buf vdd_buf addr1  sky130_fd_sc_hd__buf_2
Xbaddr0  addr0_src  0 0 vdd_buf vdd_buf addr0  sky130_fd_sc_hd__buf_2
Xbdin31  din31_src  0 0 vdd_buf vdd_buf din31  sky130_fd_sc_hd__buf_2
Xbdin30  din30_src  0 0 vdd_buf vdd_buf din30  sky130_fd_sc_hd__buf_2
Xbdin29  din29_src  0 0 vdd_buf vdd_buf din29  sky130_fd_sc_hd__buf_2
Xbdin28  din28_src  0 0 vdd_buf vdd_buf din28  sky130_fd_sc_hd__buf_2
Xbdin27  din27_src  0 0 vdd_buf vdd_buf din27  sky130_fd_sc_hd__buf_2
Xbdin26  din26_src  0 0 vdd_buf vdd_buf din26  sky130_fd_sc_hd__buf_2
Xbdin25  din25_src  0 0 vdd_buf vdd_buf din25  sky130_fd_sc_hd__buf_2
Xbdin24  din24_src  0 0 vdd_buf vdd_buf din24  sky130_fd_sc_hd__buf_2
Xbdin23  din23_src  0 0 vdd_buf vdd_buf din23  sky130_fd_sc_hd__buf_2
Xbdin22  din22_src  0 0 vdd_buf vdd_buf din22  sky130_fd_sc_hd__buf_2
Xbdin21  din21_src  0 0 vdd_buf vdd_buf din21  sky130_fd_sc_hd__buf_2
Xbdin20  din20_src  0 0 vdd_buf vdd_buf din20  sky130_fd_sc_hd__buf_2
Xbdin19  din19_src  0 0 vdd_buf vdd_buf din19  sky130_fd_sc_hd__buf_2
Xbdin18  din18_src  0 0 vdd_buf vdd_buf din18  sky130_fd_sc_hd__buf_2
Xbdin17  din17_src  0 0 vdd_buf vdd_buf din17  sky130_fd_sc_hd__buf_2
Xbdin16  din16_src  0 0 vdd_buf vdd_buf din16  sky130_fd_sc_hd__buf_2
Xbdin15  din15_src  0 0 vdd_buf vdd_buf din15  sky130_fd_sc_hd__buf_2
Xbdin14  din14_src  0 0 vdd_buf vdd_buf din14  sky130_fd_sc_hd__buf_2
Xbdin13  din13_src  0 0 vdd_buf vdd_buf din13  sky130_fd_sc_hd__buf_2
Xbdin12  din12_src  0 0 vdd_buf vdd_buf din12  sky130_fd_sc_hd__buf_2
Xbdin11  din11_src  0 0 vdd_buf vdd_buf din11  sky130_fd_sc_hd__buf_2
Xbdin10  din10_src  0 0 vdd_buf vdd_buf din10  sky130_fd_sc_hd__buf_2
Xbdin9   din9_src   0 0 vdd_buf vdd_buf din9   sky130_fd_sc_hd__buf_2
Xbdin8   din8_src   0 0 vdd_buf vdd_buf din8   sky130_fd_sc_hd__buf_2
Xbdin7   din7_src   0 0 vdd_buf vdd_buf din7   sky130_fd_sc_hd__buf_2
Xbdin6   din6_src   0 0 vdd_buf vdd_buf din6   sky130_fd_sc_hd__buf_2
Xbdin5   din5_src   0 0 vdd_buf vdd_buf din5   sky130_fd_sc_hd__buf_2
Xbdin4   din4_src   0 0 vdd_buf vdd_buf din4   sky130_fd_sc_hd__buf_2
Xbdin3   din3_src   0 0 vdd_buf vdd_buf din3   sky130_fd_sc_hd__buf_2
Xbdin2   din2_src   0 0 vdd_buf vdd_buf din2   sky130_fd_sc_hd__buf_2
Xbdin1   din1_src   0 0 vdd_buf vdd_buf din1   sky130_fd_sc_hd__buf_2
Xbdin0   din0_src   0 0 vdd_buf vdd_buf din0   sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
Aadc   [clk en we addr5 addr4 addr3 addr2 addr1 addr0 din31 din30 din29 din28 din27 din26 din25 din24 din23 din22 din21 din20 din19 din18 din17 din16 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0]
+      [d_clk d_en d_we d_addr5 d_addr4 d_addr3 d_addr2 d_addr1 d_addr0 d_din31 d_din30 d_din29 d_din28 d_din27 d_din26 d_din25 d_din24 d_din23 d_din22 d_din21 d_din20 d_din19 d_din18 d_din17 d_din16 d_din15 d_din14 d_din13 d_din12 d_din11 d_din10 d_din9 d_din8 d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0] to_logic
Actrl  [d_clk d_en d_we d_addr5 d_addr4 d_addr3 d_addr2 d_addr1 d_addr0 d_din31 d_din30 d_din29 d_din28 d_din27 d_din26 d_din25 d_din24 d_din23 d_din22 d_din21 d_din20 d_din19 d_din18 d_din17 d_din16 d_din15 d_din14 d_din13 d_din12 d_din11 d_din10 d_din9 d_din8 d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0]
+      [r_addr_q5 r_addr_q4 r_addr_q3 r_addr_q2 r_addr_q1 r_addr_q0 r_addr_en r_read_q r_write_q r_pre_n r_park r_din_l31 r_din_l30 r_din_l29 r_din_l28 r_din_l27 r_din_l26 r_din_l25 r_din_l24 r_din_l23 r_din_l22 r_din_l21 r_din_l20 r_din_l19 r_din_l18 r_din_l17 r_din_l16 r_din_l15 r_din_l14 r_din_l13 r_din_l12 r_din_l11 r_din_l10 r_din_l9 r_din_l8 r_din_l7 r_din_l6 r_din_l5 r_din_l4 r_din_l3 r_din_l2 r_din_l1 r_din_l0] ctrl
* The wrapper gives the address latch and its gate; addr_l is their AND
Agaddr_l5 [r_addr_q5 r_addr_en] r_addr_l5 logic_and
Agaddr_l4 [r_addr_q4 r_addr_en] r_addr_l4 logic_and
Agaddr_l3 [r_addr_q3 r_addr_en] r_addr_l3 logic_and
Agaddr_l2 [r_addr_q2 r_addr_en] r_addr_l2 logic_and
Agaddr_l1 [r_addr_q1 r_addr_en] r_addr_l1 logic_and
Agaddr_l0 [r_addr_q0 r_addr_en] r_addr_l0 logic_and
.model logic_and d_and(rise_delay=1e-12 fall_delay=1e-12)
Adaddr_l5 r_addr_l5 q_addr_l5 logic_dl
Adaddr_l4 r_addr_l4 q_addr_l4 logic_dl
Adaddr_l3 r_addr_l3 q_addr_l3 logic_dl
Adaddr_l2 r_addr_l2 q_addr_l2 logic_dl
Adaddr_l1 r_addr_l1 q_addr_l1 logic_dl
Adaddr_l0 r_addr_l0 q_addr_l0 logic_dl
Adread_q  r_read_q q_read_q logic_dl
Adwrite_q r_write_q q_write_q logic_dl
Adpre_n   r_pre_n q_pre_n logic_dl
Adpark    r_park q_park logic_dl
Addin_l31 r_din_l31 q_din_l31 logic_dl
Addin_l30 r_din_l30 q_din_l30 logic_dl
Addin_l29 r_din_l29 q_din_l29 logic_dl
Addin_l28 r_din_l28 q_din_l28 logic_dl
Addin_l27 r_din_l27 q_din_l27 logic_dl
Addin_l26 r_din_l26 q_din_l26 logic_dl
Addin_l25 r_din_l25 q_din_l25 logic_dl
Addin_l24 r_din_l24 q_din_l24 logic_dl
Addin_l23 r_din_l23 q_din_l23 logic_dl
Addin_l22 r_din_l22 q_din_l22 logic_dl
Addin_l21 r_din_l21 q_din_l21 logic_dl
Addin_l20 r_din_l20 q_din_l20 logic_dl
Addin_l19 r_din_l19 q_din_l19 logic_dl
Addin_l18 r_din_l18 q_din_l18 logic_dl
Addin_l17 r_din_l17 q_din_l17 logic_dl
Addin_l16 r_din_l16 q_din_l16 logic_dl
Addin_l15 r_din_l15 q_din_l15 logic_dl
Addin_l14 r_din_l14 q_din_l14 logic_dl
Addin_l13 r_din_l13 q_din_l13 logic_dl
Addin_l12 r_din_l12 q_din_l12 logic_dl
Addin_l11 r_din_l11 q_din_l11 logic_dl
Addin_l10 r_din_l10 q_din_l10 logic_dl
Addin_l9  r_din_l9 q_din_l9 logic_dl
Addin_l8  r_din_l8 q_din_l8 logic_dl
Addin_l7  r_din_l7 q_din_l7 logic_dl
Addin_l6  r_din_l6 q_din_l6 logic_dl
Addin_l5  r_din_l5 q_din_l5 logic_dl
Addin_l4  r_din_l4 q_din_l4 logic_dl
Addin_l3  r_din_l3 q_din_l3 logic_dl
Addin_l2  r_din_l2 q_din_l2 logic_dl
Addin_l1  r_din_l1 q_din_l1 logic_dl
Addin_l0  r_din_l0 q_din_l0 logic_dl
Adac   [q_addr_l5 q_addr_l4 q_addr_l3 q_addr_l2 q_addr_l1 q_addr_l0 q_read_q q_write_q q_pre_n q_park q_din_l31 q_din_l30 q_din_l29 q_din_l28 q_din_l27 q_din_l26 q_din_l25 q_din_l24 q_din_l23 q_din_l22 q_din_l21 q_din_l20 q_din_l19 q_din_l18 q_din_l17 q_din_l16 q_din_l15 q_din_l14 q_din_l13 q_din_l12 q_din_l11 q_din_l10 q_din_l9 q_din_l8 q_din_l7 q_din_l6 q_din_l5 q_din_l4 q_din_l3 q_din_l2 q_din_l1 q_din_l0]
+      [a_addr_l5 a_addr_l4 a_addr_l3 a_addr_l2 a_addr_l1 a_addr_l0 a_read_q a_write_q a_pre_n a_park a_din_l31 a_din_l30 a_din_l29 a_din_l28 a_din_l27 a_din_l26 a_din_l25 a_din_l24 a_din_l23 a_din_l22 a_din_l21 a_din_l20 a_din_l19 a_din_l18 a_din_l17 a_din_l16 a_din_l15 a_din_l14 a_din_l13 a_din_l12 a_din_l11 a_din_l10 a_din_l9 a_din_l8 a_din_l7 a_din_l6 a_din_l5 a_din_l4 a_din_l3 a_din_l2 a_din_l1 a_din_l0] to_rail

* park leaves through buf_8, the others through buf_2, each with 5 fF.
Xoaddr_l5 a_addr_l5 0 0 vdd_buf vdd_buf addr_l5 sky130_fd_sc_hd__buf_2
Xoaddr_l4 a_addr_l4 0 0 vdd_buf vdd_buf addr_l4 sky130_fd_sc_hd__buf_2
Xoaddr_l3 a_addr_l3 0 0 vdd_buf vdd_buf addr_l3 sky130_fd_sc_hd__buf_2
Xoaddr_l2 a_addr_l2 0 0 vdd_buf vdd_buf addr_l2 sky130_fd_sc_hd__buf_2
Xoaddr_l1 a_addr_l1 0 0 vdd_buf vdd_buf addr_l1 sky130_fd_sc_hd__buf_2
Xoaddr_l0 a_addr_l0 0 0 vdd_buf vdd_buf addr_l0 sky130_fd_sc_hd__buf_2
Xoread_q  a_read_q 0 0 vdd_buf vdd_buf read_q sky130_fd_sc_hd__buf_2
Xowrite_q a_write_q 0 0 vdd_buf vdd_buf write_q sky130_fd_sc_hd__buf_2
Xopre_n   a_pre_n 0 0 vdd_buf vdd_buf pre_n sky130_fd_sc_hd__buf_2
Xopark    a_park 0 0 vdd_buf vdd_buf park sky130_fd_sc_hd__buf_8
Xodin_l31 a_din_l31 0 0 vdd_buf vdd_buf din_l31 sky130_fd_sc_hd__buf_2
Xodin_l30 a_din_l30 0 0 vdd_buf vdd_buf din_l30 sky130_fd_sc_hd__buf_2
Xodin_l29 a_din_l29 0 0 vdd_buf vdd_buf din_l29 sky130_fd_sc_hd__buf_2
Xodin_l28 a_din_l28 0 0 vdd_buf vdd_buf din_l28 sky130_fd_sc_hd__buf_2
Xodin_l27 a_din_l27 0 0 vdd_buf vdd_buf din_l27 sky130_fd_sc_hd__buf_2
Xodin_l26 a_din_l26 0 0 vdd_buf vdd_buf din_l26 sky130_fd_sc_hd__buf_2
Xodin_l25 a_din_l25 0 0 vdd_buf vdd_buf din_l25 sky130_fd_sc_hd__buf_2
Xodin_l24 a_din_l24 0 0 vdd_buf vdd_buf din_l24 sky130_fd_sc_hd__buf_2
Xodin_l23 a_din_l23 0 0 vdd_buf vdd_buf din_l23 sky130_fd_sc_hd__buf_2
Xodin_l22 a_din_l22 0 0 vdd_buf vdd_buf din_l22 sky130_fd_sc_hd__buf_2
Xodin_l21 a_din_l21 0 0 vdd_buf vdd_buf din_l21 sky130_fd_sc_hd__buf_2
Xodin_l20 a_din_l20 0 0 vdd_buf vdd_buf din_l20 sky130_fd_sc_hd__buf_2
Xodin_l19 a_din_l19 0 0 vdd_buf vdd_buf din_l19 sky130_fd_sc_hd__buf_2
Xodin_l18 a_din_l18 0 0 vdd_buf vdd_buf din_l18 sky130_fd_sc_hd__buf_2
Xodin_l17 a_din_l17 0 0 vdd_buf vdd_buf din_l17 sky130_fd_sc_hd__buf_2
Xodin_l16 a_din_l16 0 0 vdd_buf vdd_buf din_l16 sky130_fd_sc_hd__buf_2
Xodin_l15 a_din_l15 0 0 vdd_buf vdd_buf din_l15 sky130_fd_sc_hd__buf_2
Xodin_l14 a_din_l14 0 0 vdd_buf vdd_buf din_l14 sky130_fd_sc_hd__buf_2
Xodin_l13 a_din_l13 0 0 vdd_buf vdd_buf din_l13 sky130_fd_sc_hd__buf_2
Xodin_l12 a_din_l12 0 0 vdd_buf vdd_buf din_l12 sky130_fd_sc_hd__buf_2
Xodin_l11 a_din_l11 0 0 vdd_buf vdd_buf din_l11 sky130_fd_sc_hd__buf_2
Xodin_l10 a_din_l10 0 0 vdd_buf vdd_buf din_l10 sky130_fd_sc_hd__buf_2
Xodin_l9  a_din_l9 0 0 vdd_buf vdd_buf din_l9 sky130_fd_sc_hd__buf_2
Xodin_l8  a_din_l8 0 0 vdd_buf vdd_buf din_l8 sky130_fd_sc_hd__buf_2
Xodin_l7  a_din_l7 0 0 vdd_buf vdd_buf din_l7 sky130_fd_sc_hd__buf_2
Xodin_l6  a_din_l6 0 0 vdd_buf vdd_buf din_l6 sky130_fd_sc_hd__buf_2
Xodin_l5  a_din_l5 0 0 vdd_buf vdd_buf din_l5 sky130_fd_sc_hd__buf_2
Xodin_l4  a_din_l4 0 0 vdd_buf vdd_buf din_l4 sky130_fd_sc_hd__buf_2
Xodin_l3  a_din_l3 0 0 vdd_buf vdd_buf din_l3 sky130_fd_sc_hd__buf_2
Xodin_l2  a_din_l2 0 0 vdd_buf vdd_buf din_l2 sky130_fd_sc_hd__buf_2
Xodin_l1  a_din_l1 0 0 vdd_buf vdd_buf din_l1 sky130_fd_sc_hd__buf_2
Xodin_l0  a_din_l0 0 0 vdd_buf vdd_buf din_l0 sky130_fd_sc_hd__buf_2
Caddr_l5  addr_l5 0 5f
Caddr_l4  addr_l4 0 5f
Caddr_l3  addr_l3 0 5f
Caddr_l2  addr_l2 0 5f
Caddr_l1  addr_l1 0 5f
Caddr_l0  addr_l0 0 5f
Cread_q   read_q 0 5f
Cwrite_q  write_q 0 5f
Cpre_n    pre_n 0 5f
Cpark     park 0 5f
Cdin_l31  din_l31 0 5f
Cdin_l30  din_l30 0 5f
Cdin_l29  din_l29 0 5f
Cdin_l28  din_l28 0 5f
Cdin_l27  din_l27 0 5f
Cdin_l26  din_l26 0 5f
Cdin_l25  din_l25 0 5f
Cdin_l24  din_l24 0 5f
Cdin_l23  din_l23 0 5f
Cdin_l22  din_l22 0 5f
Cdin_l21  din_l21 0 5f
Cdin_l20  din_l20 0 5f
Cdin_l19  din_l19 0 5f
Cdin_l18  din_l18 0 5f
Cdin_l17  din_l17 0 5f
Cdin_l16  din_l16 0 5f
Cdin_l15  din_l15 0 5f
Cdin_l14  din_l14 0 5f
Cdin_l13  din_l13 0 5f
Cdin_l12  din_l12 0 5f
Cdin_l11  din_l11 0 5f
Cdin_l10  din_l10 0 5f
Cdin_l9   din_l9 0 5f
Cdin_l8   din_l8 0 5f
Cdin_l7   din_l7 0 5f
Cdin_l6   din_l6 0 5f
Cdin_l5   din_l5 0 5f
Cdin_l4   din_l4 0 5f
Cdin_l3   din_l3 0 5f
Cdin_l2   din_l2 0 5f
Cdin_l1   din_l1 0 5f
Cdin_l0   din_l0 0 5f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.save v(clk) v(en) v(vdd_buf) v(addr_l5) v(addr_l4) v(addr_l3) v(addr_l2) v(addr_l1) v(addr_l0)
+     v(read_q) v(write_q) v(pre_n) v(park)
+     v(din_l31) v(din_l30) v(din_l29) v(din_l28) v(din_l27) v(din_l26) v(din_l25) v(din_l24)
+     v(din_l23) v(din_l22) v(din_l21) v(din_l20) v(din_l19) v(din_l18) v(din_l17) v(din_l16)
+     v(din_l15) v(din_l14) v(din_l13) v(din_l12) v(din_l11) v(din_l10) v(din_l9) v(din_l8)
+     v(din_l7) v(din_l6) v(din_l5) v(din_l4) v(din_l3) v(din_l2) v(din_l1) v(din_l0)

.control
tran 10p 21.0n
linearize

let half       = v(vdd_buf)[0] / 2
let low        = v(vdd_buf)[0] / 10
let mismatches = 0

* digital levels
let addr_v = 32*(v(addr_l5) gt half) + 16*(v(addr_l4) gt half) + 8*(v(addr_l3) gt half) + 4*(v(addr_l2) gt half) + 2*(v(addr_l1) gt half) + 1*(v(addr_l0) gt half)
let din_hi = 32768*(v(din_l31) gt half) + 16384*(v(din_l30) gt half) + 8192*(v(din_l29) gt half) + 4096*(v(din_l28) gt half) + 2048*(v(din_l27) gt half) + 1024*(v(din_l26) gt half) + 512*(v(din_l25) gt half) + 256*(v(din_l24) gt half)
+         + 128*(v(din_l23) gt half) + 64*(v(din_l22) gt half) + 32*(v(din_l21) gt half) + 16*(v(din_l20) gt half) + 8*(v(din_l19) gt half) + 4*(v(din_l18) gt half) + 2*(v(din_l17) gt half) + 1*(v(din_l16) gt half)
let din_lo = 32768*(v(din_l15) gt half) + 16384*(v(din_l14) gt half) + 8192*(v(din_l13) gt half) + 4096*(v(din_l12) gt half) + 2048*(v(din_l11) gt half) + 1024*(v(din_l10) gt half) + 512*(v(din_l9) gt half) + 256*(v(din_l8) gt half)
+         + 128*(v(din_l7) gt half) + 64*(v(din_l6) gt half) + 32*(v(din_l5) gt half) + 16*(v(din_l4) gt half) + 8*(v(din_l3) gt half) + 4*(v(din_l2) gt half) + 2*(v(din_l1) gt half) + 1*(v(din_l0) gt half)
let read_q_v = v(read_q) gt half
let write_q_v = v(write_q) gt half
let pre_n_v = v(pre_n) gt half
let park_v = v(park) gt half

* 4.3 ns, high phase, cycle 1 inputs
if addr_v[430] ne 42
  let mismatches = mismatches + 1
  let seen = addr_v[430]
  echo mismatch at 4.3 ns: addr_v is $&seen, expected 42
end
if din_hi[430] ne 4660
  let mismatches = mismatches + 1
  let seen = din_hi[430]
  echo mismatch at 4.3 ns: din_hi is $&seen, expected 4660
end
if din_lo[430] ne 22136
  let mismatches = mismatches + 1
  let seen = din_lo[430]
  echo mismatch at 4.3 ns: din_lo is $&seen, expected 22136
end
if read_q_v[430] ne 1
  let mismatches = mismatches + 1
  let seen = read_q_v[430]
  echo mismatch at 4.3 ns: read_q_v is $&seen, expected 1
end
if write_q_v[430] ne 0
  let mismatches = mismatches + 1
  let seen = write_q_v[430]
  echo mismatch at 4.3 ns: write_q_v is $&seen, expected 0
end
if pre_n_v[430] ne 1
  let mismatches = mismatches + 1
  let seen = pre_n_v[430]
  echo mismatch at 4.3 ns: pre_n_v is $&seen, expected 1
end
if park_v[430] ne 0
  let mismatches = mismatches + 1
  let seen = park_v[430]
  echo mismatch at 4.3 ns: park_v is $&seen, expected 0
end
* 6.5 ns, low phase, cycle 2 inputs
if addr_v[650] ne 21
  let mismatches = mismatches + 1
  let seen = addr_v[650]
  echo mismatch at 6.5 ns: addr_v is $&seen, expected 21
end
if din_hi[650] ne 42435
  let mismatches = mismatches + 1
  let seen = din_hi[650]
  echo mismatch at 6.5 ns: din_hi is $&seen, expected 42435
end
if din_lo[650] ne 3990
  let mismatches = mismatches + 1
  let seen = din_lo[650]
  echo mismatch at 6.5 ns: din_lo is $&seen, expected 3990
end
if read_q_v[650] ne 0
  let mismatches = mismatches + 1
  let seen = read_q_v[650]
  echo mismatch at 6.5 ns: read_q_v is $&seen, expected 0
end
if write_q_v[650] ne 1
  let mismatches = mismatches + 1
  let seen = write_q_v[650]
  echo mismatch at 6.5 ns: write_q_v is $&seen, expected 1
end
if pre_n_v[650] ne 0
  let mismatches = mismatches + 1
  let seen = pre_n_v[650]
  echo mismatch at 6.5 ns: pre_n_v is $&seen, expected 0
end
if park_v[650] ne 0
  let mismatches = mismatches + 1
  let seen = park_v[650]
  echo mismatch at 6.5 ns: park_v is $&seen, expected 0
end
* 9.3 ns, high phase, cycle 2 inputs
if addr_v[930] ne 21
  let mismatches = mismatches + 1
  let seen = addr_v[930]
  echo mismatch at 9.3 ns: addr_v is $&seen, expected 21
end
if din_hi[930] ne 42435
  let mismatches = mismatches + 1
  let seen = din_hi[930]
  echo mismatch at 9.3 ns: din_hi is $&seen, expected 42435
end
if din_lo[930] ne 3990
  let mismatches = mismatches + 1
  let seen = din_lo[930]
  echo mismatch at 9.3 ns: din_lo is $&seen, expected 3990
end
if read_q_v[930] ne 0
  let mismatches = mismatches + 1
  let seen = read_q_v[930]
  echo mismatch at 9.3 ns: read_q_v is $&seen, expected 0
end
if write_q_v[930] ne 1
  let mismatches = mismatches + 1
  let seen = write_q_v[930]
  echo mismatch at 9.3 ns: write_q_v is $&seen, expected 1
end
if pre_n_v[930] ne 0
  let mismatches = mismatches + 1
  let seen = pre_n_v[930]
  echo mismatch at 9.3 ns: pre_n_v is $&seen, expected 0
end
if park_v[930] ne 0
  let mismatches = mismatches + 1
  let seen = park_v[930]
  echo mismatch at 9.3 ns: park_v is $&seen, expected 0
end
* 11.5 ns, low phase of the idle cycle 3, addr_l and din_l at 0
if addr_v[1150] ne 0
  let mismatches = mismatches + 1
  let seen = addr_v[1150]
  echo mismatch at 11.5 ns: addr_v is $&seen, expected 0
end
if din_hi[1150] ne 0
  let mismatches = mismatches + 1
  let seen = din_hi[1150]
  echo mismatch at 11.5 ns: din_hi is $&seen, expected 0
end
if din_lo[1150] ne 0
  let mismatches = mismatches + 1
  let seen = din_lo[1150]
  echo mismatch at 11.5 ns: din_lo is $&seen, expected 0
end
if read_q_v[1150] ne 0
  let mismatches = mismatches + 1
  let seen = read_q_v[1150]
  echo mismatch at 11.5 ns: read_q_v is $&seen, expected 0
end
if write_q_v[1150] ne 0
  let mismatches = mismatches + 1
  let seen = write_q_v[1150]
  echo mismatch at 11.5 ns: write_q_v is $&seen, expected 0
end
if pre_n_v[1150] ne 1
  let mismatches = mismatches + 1
  let seen = pre_n_v[1150]
  echo mismatch at 11.5 ns: pre_n_v is $&seen, expected 1
end
if park_v[1150] ne 1
  let mismatches = mismatches + 1
  let seen = park_v[1150]
  echo mismatch at 11.5 ns: park_v is $&seen, expected 1
end
* 14.3 ns, high phase of the idle cycle 3, park already down behind en, and
* addr_l open behind en with the address latched at that edge (63)
if addr_v[1430] ne 63
  let mismatches = mismatches + 1
  let seen = addr_v[1430]
  echo mismatch at 14.3 ns: addr_v is $&seen, expected 63
end
if din_hi[1430] ne 0
  let mismatches = mismatches + 1
  let seen = din_hi[1430]
  echo mismatch at 14.3 ns: din_hi is $&seen, expected 0
end
if din_lo[1430] ne 0
  let mismatches = mismatches + 1
  let seen = din_lo[1430]
  echo mismatch at 14.3 ns: din_lo is $&seen, expected 0
end
if read_q_v[1430] ne 0
  let mismatches = mismatches + 1
  let seen = read_q_v[1430]
  echo mismatch at 14.3 ns: read_q_v is $&seen, expected 0
end
if write_q_v[1430] ne 0
  let mismatches = mismatches + 1
  let seen = write_q_v[1430]
  echo mismatch at 14.3 ns: write_q_v is $&seen, expected 0
end
if pre_n_v[1430] ne 1
  let mismatches = mismatches + 1
  let seen = pre_n_v[1430]
  echo mismatch at 14.3 ns: pre_n_v is $&seen, expected 1
end
if park_v[1430] ne 0
  let mismatches = mismatches + 1
  let seen = park_v[1430]
  echo mismatch at 14.3 ns: park_v is $&seen, expected 0
end
* 16.5 ns, low phase, cycle 4 inputs
if addr_v[1650] ne 0
  let mismatches = mismatches + 1
  let seen = addr_v[1650]
  echo mismatch at 16.5 ns: addr_v is $&seen, expected 0
end
if din_hi[1650] ne 65535
  let mismatches = mismatches + 1
  let seen = din_hi[1650]
  echo mismatch at 16.5 ns: din_hi is $&seen, expected 65535
end
if din_lo[1650] ne 0
  let mismatches = mismatches + 1
  let seen = din_lo[1650]
  echo mismatch at 16.5 ns: din_lo is $&seen, expected 0
end
if read_q_v[1650] ne 1
  let mismatches = mismatches + 1
  let seen = read_q_v[1650]
  echo mismatch at 16.5 ns: read_q_v is $&seen, expected 1
end
if write_q_v[1650] ne 0
  let mismatches = mismatches + 1
  let seen = write_q_v[1650]
  echo mismatch at 16.5 ns: write_q_v is $&seen, expected 0
end
if pre_n_v[1650] ne 0
  let mismatches = mismatches + 1
  let seen = pre_n_v[1650]
  echo mismatch at 16.5 ns: pre_n_v is $&seen, expected 0
end
if park_v[1650] ne 0
  let mismatches = mismatches + 1
  let seen = park_v[1650]
  echo mismatch at 16.5 ns: park_v is $&seen, expected 0
end
* 19.3 ns, high phase, cycle 4 inputs
if addr_v[1930] ne 0
  let mismatches = mismatches + 1
  let seen = addr_v[1930]
  echo mismatch at 19.3 ns: addr_v is $&seen, expected 0
end
if din_hi[1930] ne 65535
  let mismatches = mismatches + 1
  let seen = din_hi[1930]
  echo mismatch at 19.3 ns: din_hi is $&seen, expected 65535
end
if din_lo[1930] ne 0
  let mismatches = mismatches + 1
  let seen = din_lo[1930]
  echo mismatch at 19.3 ns: din_lo is $&seen, expected 0
end
if read_q_v[1930] ne 1
  let mismatches = mismatches + 1
  let seen = read_q_v[1930]
  echo mismatch at 19.3 ns: read_q_v is $&seen, expected 1
end
if write_q_v[1930] ne 0
  let mismatches = mismatches + 1
  let seen = write_q_v[1930]
  echo mismatch at 19.3 ns: write_q_v is $&seen, expected 0
end
if pre_n_v[1930] ne 1
  let mismatches = mismatches + 1
  let seen = pre_n_v[1930]
  echo mismatch at 19.3 ns: pre_n_v is $&seen, expected 1
end
if park_v[1930] ne 0
  let mismatches = mismatches + 1
  let seen = park_v[1930]
  echo mismatch at 19.3 ns: park_v is $&seen, expected 0
end

* no read qualifier in the write cycle or the idle one, no write qualifier in reads
meas tran read_in_write  max v(read_q)  from=7n to=10.5n
meas tran read_in_idle   max v(read_q)  from=11n to=14.9n
meas tran write_in_read  max v(write_q) from=2n to=4.9n
meas tran write_in_idle  max v(write_q) from=12n to=15.5n
meas tran write_in_read2 max v(write_q) from=17n to=20.5n
if read_in_write gt low
  let mismatches = mismatches + 1
end
if read_in_idle gt low
  let mismatches = mismatches + 1
end
if write_in_read gt low
  let mismatches = mismatches + 1
end
if write_in_idle gt low
  let mismatches = mismatches + 1
end
if write_in_read2 gt low
  let mismatches = mismatches + 1
end

* clock and en pins to outputs
meas tran clk_to_pre_n trig v(clk) val=half rise=1 targ v(pre_n) val=half rise=1
meas tran en_to_park   trig v(en) val=half rise=1 td=12n targ v(park) val=half fall=1 td=12n
meas tran clk_to_addr  trig v(clk) val=half fall=1 targ v(addr_l0) val=half cross=1

echo "ctrl_clk_to_pre_n = $&clk_to_pre_n"
echo "ctrl_en_to_park = $&en_to_park"
echo "ctrl_clk_to_addr = $&clk_to_addr"
echo "ctrl_mismatches = $&mismatches"
.endc

.end
