.subckt tx_predriver d dp fn15 fn14 fn13 fn12 fn11 fn10 fn9 fn8 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0 pu7 pu6 pu5 pu4 pu3 pu2 pu1 pu0 pd7 pd6 pd5 pd4 pd3 pd2 pd1 pd0 vdd vss

* DATA SPLIT
* dp passes a pass gate where d passes an inverter, so data_bar (not d) and
* previous (dp) reach the function gates with opposite sense and equal delay.
Nd_stage1n d_stage1 d vss vss nmos_lvt l=20n nfin=3 $ light load on the final mux
Nd_stage1p d_stage1 d vdd vdd pmos_lvt l=20n nfin=4 $ balances rise and fall
Nd_stage2n d_stage2 d_stage1 vss vss nmos_lvt l=20n nfin=4 $ fan-out of two
Nd_stage2p d_stage2 d_stage1 vdd vdd pmos_lvt l=20n nfin=5 $ balances rise and fall
Ndata_barn data_bar d_stage2 vss vss nmos_lvt l=20n nfin=8 $ drives 144 fins of function gates
Ndata_barp data_bar d_stage2 vdd vdd pmos_lvt l=20n nfin=8 $ as the N device
Npass_n dp vdd previous_stage1 vss nmos_lvt l=20n nfin=3 $ delay equal to d_stage1
Npass_p dp vss previous_stage1 vdd pmos_lvt l=20n nfin=3 $ as the N device
Nprevious_stage2n previous_stage2 previous_stage1 vss vss nmos_lvt l=20n nfin=4 $ same as d_stage2
Nprevious_stage2p previous_stage2 previous_stage1 vdd vdd pmos_lvt l=20n nfin=5 $ same as d_stage2
Npreviousn previous previous_stage2 vss vss nmos_lvt l=20n nfin=8 $ same as data_bar
Npreviousp previous previous_stage2 vdd vdd pmos_lvt l=20n nfin=8 $ same as data_bar
Cw_d_stage1 d_stage1 vss {0.15f*wire_scale}
Cw_d_stage2 d_stage2 vss {0.15f*wire_scale}
Cw_data_bar data_bar vss {0.15f*wire_scale}
Cw_previous_stage1 previous_stage1 vss {0.15f*wire_scale}
Cw_previous_stage2 previous_stage2 vss {0.15f*wire_scale}
Cw_previous previous vss {0.15f*wire_scale}

* SLICE 7
* static decode
Ns7_fn0_barn s7_fn0_bar fn14 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns7_fn0_barp s7_fn0_bar fn14 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns7_fn1_barn s7_fn1_bar fn15 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns7_fn1_barp s7_fn1_bar fn15 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns7_off_n0 s7_off fn14 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns7_off_n1 s7_off fn15 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns7_off_p0 s7_off_stack fn14 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns7_off_p1 s7_off fn15 s7_off_stack vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns7_onn s7_on s7_off vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns7_onp s7_on s7_off vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
* pull-up function, pu = data_bar*fn0 + previous*fn1 + off
Ns7_up_a s7_up_gate data_bar s7_up_stack_a vss nmos_lvt l=20n nfin=4 $ two in series, sets the pu rise
Ns7_up_fn0 s7_up_stack_a fn14 vss vss nmos_lvt l=20n nfin=4 $ as the data device
Ns7_up_b s7_up_gate previous s7_up_stack_b vss nmos_lvt l=20n nfin=4 $ same as the data_bar branch
Ns7_up_fn1 s7_up_stack_b fn15 vss vss nmos_lvt l=20n nfin=4 $ as the data device
Ns7_up_off s7_up_gate s7_off vss vss nmos_lvt l=20n nfin=1 $ static, holds pu high when off
Ns7_up_main_a s7_up_gate data_bar s7_up_main vdd pmos_lvt l=20n nfin=4 $ three in series, sets the pu fall
Ns7_up_main_fn0 s7_up_main s7_fn0_bar s7_up_share vdd pmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns7_up_main_fn1 s7_up_share fn15 vdd vdd pmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns7_up_assist_b s7_up_share previous s7_up_assist vdd pmos_lvt l=20n nfin=5 $ four in series in assist
Ns7_up_assist_fn1 s7_up_assist s7_fn1_bar vdd vdd pmos_lvt l=20n nfin=9 $ static, wide so assist keeps the main delay
Ns7_up_post_b s7_up_gate previous s7_up_post vdd pmos_lvt l=20n nfin=4 $ same as the main data device
Ns7_up_post_fn0 s7_up_post fn14 s7_up_post_share vdd pmos_lvt l=20n nfin=6 $ same as the main static devices
Ns7_up_post_fn1 s7_up_post_share s7_fn1_bar vdd vdd pmos_lvt l=20n nfin=6 $ same as the main static devices
* pull-down function, pd = (data_bar + fn0_bar)(previous + fn1_bar) on
Ns7_down_a s7_down_gate data_bar s7_down_stack_a vdd pmos_lvt l=20n nfin=3 $ two in series, sets the pd fall
Ns7_down_fn0 s7_down_stack_a s7_fn0_bar vdd vdd pmos_lvt l=20n nfin=3 $ as the data device
Ns7_down_b s7_down_gate previous s7_down_stack_b vdd pmos_lvt l=20n nfin=3 $ same as the data_bar branch
Ns7_down_fn1 s7_down_stack_b s7_fn1_bar vdd vdd pmos_lvt l=20n nfin=3 $ as the data device
Ns7_down_on s7_down_gate s7_on vdd vdd pmos_lvt l=20n nfin=1 $ static, holds pd low when off
Ns7_down_main_a s7_down_gate data_bar s7_down_main vss nmos_lvt l=20n nfin=2 $ narrow so pd rises with pu
Ns7_down_main_fn1 s7_down_main s7_fn1_bar s7_down_share vss nmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns7_down_main_fn0 s7_down_share fn14 vss vss nmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns7_down_post_b s7_down_gate previous s7_down_post vss nmos_lvt l=20n nfin=2 $ same as the main data device
Ns7_down_post_fn1 s7_down_post fn15 s7_down_post_share vss nmos_lvt l=20n nfin=6 $ same as the main static devices
Ns7_down_post_fn0 s7_down_post_share s7_fn0_bar vss vss nmos_lvt l=20n nfin=6 $ same as the main static devices
Ns7_down_assist_a s7_down_post_share data_bar s7_down_assist vss nmos_lvt l=20n nfin=5 $ four in series in assist
Ns7_down_assist_fn0 s7_down_assist fn14 vss vss nmos_lvt l=20n nfin=9 $ static, wide so assist keeps the main delay
* leg gate drivers
Ns7_pun pu7 s7_up_gate vss vss nmos_lvt l=20n nfin=11 $ drives the 72-fin P leg
Ns7_pup pu7 s7_up_gate vdd vdd pmos_lvt l=20n nfin=12 $ drives the 72-fin P leg
Ns7_pdn pd7 s7_down_gate vss vss nmos_lvt l=20n nfin=6 $ drives the 50-fin N leg
Ns7_pdp pd7 s7_down_gate vdd vdd pmos_lvt l=20n nfin=5 $ narrow so pd rises with pu
Cw_s7_fn0_bar s7_fn0_bar vss {0.15f*wire_scale}
Cw_s7_fn1_bar s7_fn1_bar vss {0.15f*wire_scale}
Cw_s7_off s7_off vss {0.15f*wire_scale}
Cw_s7_off_stack s7_off_stack vss {0.15f*wire_scale}
Cw_s7_on s7_on vss {0.15f*wire_scale}
Cw_s7_up_gate s7_up_gate vss {0.15f*wire_scale}
Cw_s7_up_stack_a s7_up_stack_a vss {0.15f*wire_scale}
Cw_s7_up_stack_b s7_up_stack_b vss {0.15f*wire_scale}
Cw_s7_up_main s7_up_main vss {0.15f*wire_scale}
Cw_s7_up_share s7_up_share vss {0.15f*wire_scale}
Cw_s7_up_assist s7_up_assist vss {0.15f*wire_scale}
Cw_s7_up_post s7_up_post vss {0.15f*wire_scale}
Cw_s7_up_post_share s7_up_post_share vss {0.15f*wire_scale}
Cw_s7_down_gate s7_down_gate vss {0.15f*wire_scale}
Cw_s7_down_stack_a s7_down_stack_a vss {0.15f*wire_scale}
Cw_s7_down_stack_b s7_down_stack_b vss {0.15f*wire_scale}
Cw_s7_down_main s7_down_main vss {0.15f*wire_scale}
Cw_s7_down_share s7_down_share vss {0.15f*wire_scale}
Cw_s7_down_post s7_down_post vss {0.15f*wire_scale}
Cw_s7_down_post_share s7_down_post_share vss {0.15f*wire_scale}
Cw_s7_down_assist s7_down_assist vss {0.15f*wire_scale}
Cw_pu7 pu7 vss {0.15f*wire_scale}
Cw_pd7 pd7 vss {0.15f*wire_scale}

* SLICE 6
* static decode
Ns6_fn0_barn s6_fn0_bar fn12 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns6_fn0_barp s6_fn0_bar fn12 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns6_fn1_barn s6_fn1_bar fn13 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns6_fn1_barp s6_fn1_bar fn13 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns6_off_n0 s6_off fn12 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns6_off_n1 s6_off fn13 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns6_off_p0 s6_off_stack fn12 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns6_off_p1 s6_off fn13 s6_off_stack vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns6_onn s6_on s6_off vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns6_onp s6_on s6_off vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
* pull-up function, pu = data_bar*fn0 + previous*fn1 + off
Ns6_up_a s6_up_gate data_bar s6_up_stack_a vss nmos_lvt l=20n nfin=4 $ two in series, sets the pu rise
Ns6_up_fn0 s6_up_stack_a fn12 vss vss nmos_lvt l=20n nfin=4 $ as the data device
Ns6_up_b s6_up_gate previous s6_up_stack_b vss nmos_lvt l=20n nfin=4 $ same as the data_bar branch
Ns6_up_fn1 s6_up_stack_b fn13 vss vss nmos_lvt l=20n nfin=4 $ as the data device
Ns6_up_off s6_up_gate s6_off vss vss nmos_lvt l=20n nfin=1 $ static, holds pu high when off
Ns6_up_main_a s6_up_gate data_bar s6_up_main vdd pmos_lvt l=20n nfin=4 $ three in series, sets the pu fall
Ns6_up_main_fn0 s6_up_main s6_fn0_bar s6_up_share vdd pmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns6_up_main_fn1 s6_up_share fn13 vdd vdd pmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns6_up_assist_b s6_up_share previous s6_up_assist vdd pmos_lvt l=20n nfin=5 $ four in series in assist
Ns6_up_assist_fn1 s6_up_assist s6_fn1_bar vdd vdd pmos_lvt l=20n nfin=9 $ static, wide so assist keeps the main delay
Ns6_up_post_b s6_up_gate previous s6_up_post vdd pmos_lvt l=20n nfin=4 $ same as the main data device
Ns6_up_post_fn0 s6_up_post fn12 s6_up_post_share vdd pmos_lvt l=20n nfin=6 $ same as the main static devices
Ns6_up_post_fn1 s6_up_post_share s6_fn1_bar vdd vdd pmos_lvt l=20n nfin=6 $ same as the main static devices
* pull-down function, pd = (data_bar + fn0_bar)(previous + fn1_bar) on
Ns6_down_a s6_down_gate data_bar s6_down_stack_a vdd pmos_lvt l=20n nfin=3 $ two in series, sets the pd fall
Ns6_down_fn0 s6_down_stack_a s6_fn0_bar vdd vdd pmos_lvt l=20n nfin=3 $ as the data device
Ns6_down_b s6_down_gate previous s6_down_stack_b vdd pmos_lvt l=20n nfin=3 $ same as the data_bar branch
Ns6_down_fn1 s6_down_stack_b s6_fn1_bar vdd vdd pmos_lvt l=20n nfin=3 $ as the data device
Ns6_down_on s6_down_gate s6_on vdd vdd pmos_lvt l=20n nfin=1 $ static, holds pd low when off
Ns6_down_main_a s6_down_gate data_bar s6_down_main vss nmos_lvt l=20n nfin=2 $ narrow so pd rises with pu
Ns6_down_main_fn1 s6_down_main s6_fn1_bar s6_down_share vss nmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns6_down_main_fn0 s6_down_share fn12 vss vss nmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns6_down_post_b s6_down_gate previous s6_down_post vss nmos_lvt l=20n nfin=2 $ same as the main data device
Ns6_down_post_fn1 s6_down_post fn13 s6_down_post_share vss nmos_lvt l=20n nfin=6 $ same as the main static devices
Ns6_down_post_fn0 s6_down_post_share s6_fn0_bar vss vss nmos_lvt l=20n nfin=6 $ same as the main static devices
Ns6_down_assist_a s6_down_post_share data_bar s6_down_assist vss nmos_lvt l=20n nfin=5 $ four in series in assist
Ns6_down_assist_fn0 s6_down_assist fn12 vss vss nmos_lvt l=20n nfin=9 $ static, wide so assist keeps the main delay
* leg gate drivers
Ns6_pun pu6 s6_up_gate vss vss nmos_lvt l=20n nfin=11 $ drives the 72-fin P leg
Ns6_pup pu6 s6_up_gate vdd vdd pmos_lvt l=20n nfin=12 $ drives the 72-fin P leg
Ns6_pdn pd6 s6_down_gate vss vss nmos_lvt l=20n nfin=6 $ drives the 50-fin N leg
Ns6_pdp pd6 s6_down_gate vdd vdd pmos_lvt l=20n nfin=5 $ narrow so pd rises with pu
Cw_s6_fn0_bar s6_fn0_bar vss {0.15f*wire_scale}
Cw_s6_fn1_bar s6_fn1_bar vss {0.15f*wire_scale}
Cw_s6_off s6_off vss {0.15f*wire_scale}
Cw_s6_off_stack s6_off_stack vss {0.15f*wire_scale}
Cw_s6_on s6_on vss {0.15f*wire_scale}
Cw_s6_up_gate s6_up_gate vss {0.15f*wire_scale}
Cw_s6_up_stack_a s6_up_stack_a vss {0.15f*wire_scale}
Cw_s6_up_stack_b s6_up_stack_b vss {0.15f*wire_scale}
Cw_s6_up_main s6_up_main vss {0.15f*wire_scale}
Cw_s6_up_share s6_up_share vss {0.15f*wire_scale}
Cw_s6_up_assist s6_up_assist vss {0.15f*wire_scale}
Cw_s6_up_post s6_up_post vss {0.15f*wire_scale}
Cw_s6_up_post_share s6_up_post_share vss {0.15f*wire_scale}
Cw_s6_down_gate s6_down_gate vss {0.15f*wire_scale}
Cw_s6_down_stack_a s6_down_stack_a vss {0.15f*wire_scale}
Cw_s6_down_stack_b s6_down_stack_b vss {0.15f*wire_scale}
Cw_s6_down_main s6_down_main vss {0.15f*wire_scale}
Cw_s6_down_share s6_down_share vss {0.15f*wire_scale}
Cw_s6_down_post s6_down_post vss {0.15f*wire_scale}
Cw_s6_down_post_share s6_down_post_share vss {0.15f*wire_scale}
Cw_s6_down_assist s6_down_assist vss {0.15f*wire_scale}
Cw_pu6 pu6 vss {0.15f*wire_scale}
Cw_pd6 pd6 vss {0.15f*wire_scale}

* SLICE 5
* static decode
Ns5_fn0_barn s5_fn0_bar fn10 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns5_fn0_barp s5_fn0_bar fn10 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns5_fn1_barn s5_fn1_bar fn11 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns5_fn1_barp s5_fn1_bar fn11 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns5_off_n0 s5_off fn10 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns5_off_n1 s5_off fn11 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns5_off_p0 s5_off_stack fn10 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns5_off_p1 s5_off fn11 s5_off_stack vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns5_onn s5_on s5_off vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns5_onp s5_on s5_off vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
* pull-up function, pu = data_bar*fn0 + previous*fn1 + off
Ns5_up_a s5_up_gate data_bar s5_up_stack_a vss nmos_lvt l=20n nfin=4 $ two in series, sets the pu rise
Ns5_up_fn0 s5_up_stack_a fn10 vss vss nmos_lvt l=20n nfin=4 $ as the data device
Ns5_up_b s5_up_gate previous s5_up_stack_b vss nmos_lvt l=20n nfin=4 $ same as the data_bar branch
Ns5_up_fn1 s5_up_stack_b fn11 vss vss nmos_lvt l=20n nfin=4 $ as the data device
Ns5_up_off s5_up_gate s5_off vss vss nmos_lvt l=20n nfin=1 $ static, holds pu high when off
Ns5_up_main_a s5_up_gate data_bar s5_up_main vdd pmos_lvt l=20n nfin=4 $ three in series, sets the pu fall
Ns5_up_main_fn0 s5_up_main s5_fn0_bar s5_up_share vdd pmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns5_up_main_fn1 s5_up_share fn11 vdd vdd pmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns5_up_assist_b s5_up_share previous s5_up_assist vdd pmos_lvt l=20n nfin=5 $ four in series in assist
Ns5_up_assist_fn1 s5_up_assist s5_fn1_bar vdd vdd pmos_lvt l=20n nfin=9 $ static, wide so assist keeps the main delay
Ns5_up_post_b s5_up_gate previous s5_up_post vdd pmos_lvt l=20n nfin=4 $ same as the main data device
Ns5_up_post_fn0 s5_up_post fn10 s5_up_post_share vdd pmos_lvt l=20n nfin=6 $ same as the main static devices
Ns5_up_post_fn1 s5_up_post_share s5_fn1_bar vdd vdd pmos_lvt l=20n nfin=6 $ same as the main static devices
* pull-down function, pd = (data_bar + fn0_bar)(previous + fn1_bar) on
Ns5_down_a s5_down_gate data_bar s5_down_stack_a vdd pmos_lvt l=20n nfin=3 $ two in series, sets the pd fall
Ns5_down_fn0 s5_down_stack_a s5_fn0_bar vdd vdd pmos_lvt l=20n nfin=3 $ as the data device
Ns5_down_b s5_down_gate previous s5_down_stack_b vdd pmos_lvt l=20n nfin=3 $ same as the data_bar branch
Ns5_down_fn1 s5_down_stack_b s5_fn1_bar vdd vdd pmos_lvt l=20n nfin=3 $ as the data device
Ns5_down_on s5_down_gate s5_on vdd vdd pmos_lvt l=20n nfin=1 $ static, holds pd low when off
Ns5_down_main_a s5_down_gate data_bar s5_down_main vss nmos_lvt l=20n nfin=2 $ narrow so pd rises with pu
Ns5_down_main_fn1 s5_down_main s5_fn1_bar s5_down_share vss nmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns5_down_main_fn0 s5_down_share fn10 vss vss nmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns5_down_post_b s5_down_gate previous s5_down_post vss nmos_lvt l=20n nfin=2 $ same as the main data device
Ns5_down_post_fn1 s5_down_post fn11 s5_down_post_share vss nmos_lvt l=20n nfin=6 $ same as the main static devices
Ns5_down_post_fn0 s5_down_post_share s5_fn0_bar vss vss nmos_lvt l=20n nfin=6 $ same as the main static devices
Ns5_down_assist_a s5_down_post_share data_bar s5_down_assist vss nmos_lvt l=20n nfin=5 $ four in series in assist
Ns5_down_assist_fn0 s5_down_assist fn10 vss vss nmos_lvt l=20n nfin=9 $ static, wide so assist keeps the main delay
* leg gate drivers
Ns5_pun pu5 s5_up_gate vss vss nmos_lvt l=20n nfin=11 $ drives the 72-fin P leg
Ns5_pup pu5 s5_up_gate vdd vdd pmos_lvt l=20n nfin=12 $ drives the 72-fin P leg
Ns5_pdn pd5 s5_down_gate vss vss nmos_lvt l=20n nfin=6 $ drives the 50-fin N leg
Ns5_pdp pd5 s5_down_gate vdd vdd pmos_lvt l=20n nfin=5 $ narrow so pd rises with pu
Cw_s5_fn0_bar s5_fn0_bar vss {0.15f*wire_scale}
Cw_s5_fn1_bar s5_fn1_bar vss {0.15f*wire_scale}
Cw_s5_off s5_off vss {0.15f*wire_scale}
Cw_s5_off_stack s5_off_stack vss {0.15f*wire_scale}
Cw_s5_on s5_on vss {0.15f*wire_scale}
Cw_s5_up_gate s5_up_gate vss {0.15f*wire_scale}
Cw_s5_up_stack_a s5_up_stack_a vss {0.15f*wire_scale}
Cw_s5_up_stack_b s5_up_stack_b vss {0.15f*wire_scale}
Cw_s5_up_main s5_up_main vss {0.15f*wire_scale}
Cw_s5_up_share s5_up_share vss {0.15f*wire_scale}
Cw_s5_up_assist s5_up_assist vss {0.15f*wire_scale}
Cw_s5_up_post s5_up_post vss {0.15f*wire_scale}
Cw_s5_up_post_share s5_up_post_share vss {0.15f*wire_scale}
Cw_s5_down_gate s5_down_gate vss {0.15f*wire_scale}
Cw_s5_down_stack_a s5_down_stack_a vss {0.15f*wire_scale}
Cw_s5_down_stack_b s5_down_stack_b vss {0.15f*wire_scale}
Cw_s5_down_main s5_down_main vss {0.15f*wire_scale}
Cw_s5_down_share s5_down_share vss {0.15f*wire_scale}
Cw_s5_down_post s5_down_post vss {0.15f*wire_scale}
Cw_s5_down_post_share s5_down_post_share vss {0.15f*wire_scale}
Cw_s5_down_assist s5_down_assist vss {0.15f*wire_scale}
Cw_pu5 pu5 vss {0.15f*wire_scale}
Cw_pd5 pd5 vss {0.15f*wire_scale}

* SLICE 4
* static decode
Ns4_fn0_barn s4_fn0_bar fn8 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns4_fn0_barp s4_fn0_bar fn8 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns4_fn1_barn s4_fn1_bar fn9 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns4_fn1_barp s4_fn1_bar fn9 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns4_off_n0 s4_off fn8 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns4_off_n1 s4_off fn9 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns4_off_p0 s4_off_stack fn8 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns4_off_p1 s4_off fn9 s4_off_stack vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns4_onn s4_on s4_off vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns4_onp s4_on s4_off vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
* pull-up function, pu = data_bar*fn0 + previous*fn1 + off
Ns4_up_a s4_up_gate data_bar s4_up_stack_a vss nmos_lvt l=20n nfin=4 $ two in series, sets the pu rise
Ns4_up_fn0 s4_up_stack_a fn8 vss vss nmos_lvt l=20n nfin=4 $ as the data device
Ns4_up_b s4_up_gate previous s4_up_stack_b vss nmos_lvt l=20n nfin=4 $ same as the data_bar branch
Ns4_up_fn1 s4_up_stack_b fn9 vss vss nmos_lvt l=20n nfin=4 $ as the data device
Ns4_up_off s4_up_gate s4_off vss vss nmos_lvt l=20n nfin=1 $ static, holds pu high when off
Ns4_up_main_a s4_up_gate data_bar s4_up_main vdd pmos_lvt l=20n nfin=4 $ three in series, sets the pu fall
Ns4_up_main_fn0 s4_up_main s4_fn0_bar s4_up_share vdd pmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns4_up_main_fn1 s4_up_share fn9 vdd vdd pmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns4_up_assist_b s4_up_share previous s4_up_assist vdd pmos_lvt l=20n nfin=5 $ four in series in assist
Ns4_up_assist_fn1 s4_up_assist s4_fn1_bar vdd vdd pmos_lvt l=20n nfin=9 $ static, wide so assist keeps the main delay
Ns4_up_post_b s4_up_gate previous s4_up_post vdd pmos_lvt l=20n nfin=4 $ same as the main data device
Ns4_up_post_fn0 s4_up_post fn8 s4_up_post_share vdd pmos_lvt l=20n nfin=6 $ same as the main static devices
Ns4_up_post_fn1 s4_up_post_share s4_fn1_bar vdd vdd pmos_lvt l=20n nfin=6 $ same as the main static devices
* pull-down function, pd = (data_bar + fn0_bar)(previous + fn1_bar) on
Ns4_down_a s4_down_gate data_bar s4_down_stack_a vdd pmos_lvt l=20n nfin=3 $ two in series, sets the pd fall
Ns4_down_fn0 s4_down_stack_a s4_fn0_bar vdd vdd pmos_lvt l=20n nfin=3 $ as the data device
Ns4_down_b s4_down_gate previous s4_down_stack_b vdd pmos_lvt l=20n nfin=3 $ same as the data_bar branch
Ns4_down_fn1 s4_down_stack_b s4_fn1_bar vdd vdd pmos_lvt l=20n nfin=3 $ as the data device
Ns4_down_on s4_down_gate s4_on vdd vdd pmos_lvt l=20n nfin=1 $ static, holds pd low when off
Ns4_down_main_a s4_down_gate data_bar s4_down_main vss nmos_lvt l=20n nfin=2 $ narrow so pd rises with pu
Ns4_down_main_fn1 s4_down_main s4_fn1_bar s4_down_share vss nmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns4_down_main_fn0 s4_down_share fn8 vss vss nmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns4_down_post_b s4_down_gate previous s4_down_post vss nmos_lvt l=20n nfin=2 $ same as the main data device
Ns4_down_post_fn1 s4_down_post fn9 s4_down_post_share vss nmos_lvt l=20n nfin=6 $ same as the main static devices
Ns4_down_post_fn0 s4_down_post_share s4_fn0_bar vss vss nmos_lvt l=20n nfin=6 $ same as the main static devices
Ns4_down_assist_a s4_down_post_share data_bar s4_down_assist vss nmos_lvt l=20n nfin=5 $ four in series in assist
Ns4_down_assist_fn0 s4_down_assist fn8 vss vss nmos_lvt l=20n nfin=9 $ static, wide so assist keeps the main delay
* leg gate drivers
Ns4_pun pu4 s4_up_gate vss vss nmos_lvt l=20n nfin=11 $ drives the 72-fin P leg
Ns4_pup pu4 s4_up_gate vdd vdd pmos_lvt l=20n nfin=12 $ drives the 72-fin P leg
Ns4_pdn pd4 s4_down_gate vss vss nmos_lvt l=20n nfin=6 $ drives the 50-fin N leg
Ns4_pdp pd4 s4_down_gate vdd vdd pmos_lvt l=20n nfin=5 $ narrow so pd rises with pu
Cw_s4_fn0_bar s4_fn0_bar vss {0.15f*wire_scale}
Cw_s4_fn1_bar s4_fn1_bar vss {0.15f*wire_scale}
Cw_s4_off s4_off vss {0.15f*wire_scale}
Cw_s4_off_stack s4_off_stack vss {0.15f*wire_scale}
Cw_s4_on s4_on vss {0.15f*wire_scale}
Cw_s4_up_gate s4_up_gate vss {0.15f*wire_scale}
Cw_s4_up_stack_a s4_up_stack_a vss {0.15f*wire_scale}
Cw_s4_up_stack_b s4_up_stack_b vss {0.15f*wire_scale}
Cw_s4_up_main s4_up_main vss {0.15f*wire_scale}
Cw_s4_up_share s4_up_share vss {0.15f*wire_scale}
Cw_s4_up_assist s4_up_assist vss {0.15f*wire_scale}
Cw_s4_up_post s4_up_post vss {0.15f*wire_scale}
Cw_s4_up_post_share s4_up_post_share vss {0.15f*wire_scale}
Cw_s4_down_gate s4_down_gate vss {0.15f*wire_scale}
Cw_s4_down_stack_a s4_down_stack_a vss {0.15f*wire_scale}
Cw_s4_down_stack_b s4_down_stack_b vss {0.15f*wire_scale}
Cw_s4_down_main s4_down_main vss {0.15f*wire_scale}
Cw_s4_down_share s4_down_share vss {0.15f*wire_scale}
Cw_s4_down_post s4_down_post vss {0.15f*wire_scale}
Cw_s4_down_post_share s4_down_post_share vss {0.15f*wire_scale}
Cw_s4_down_assist s4_down_assist vss {0.15f*wire_scale}
Cw_pu4 pu4 vss {0.15f*wire_scale}
Cw_pd4 pd4 vss {0.15f*wire_scale}

* SLICE 3
* static decode
Ns3_fn0_barn s3_fn0_bar fn6 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns3_fn0_barp s3_fn0_bar fn6 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns3_fn1_barn s3_fn1_bar fn7 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns3_fn1_barp s3_fn1_bar fn7 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns3_off_n0 s3_off fn6 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns3_off_n1 s3_off fn7 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns3_off_p0 s3_off_stack fn6 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns3_off_p1 s3_off fn7 s3_off_stack vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns3_onn s3_on s3_off vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns3_onp s3_on s3_off vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
* pull-up function, pu = data_bar*fn0 + previous*fn1 + off
Ns3_up_a s3_up_gate data_bar s3_up_stack_a vss nmos_lvt l=20n nfin=4 $ two in series, sets the pu rise
Ns3_up_fn0 s3_up_stack_a fn6 vss vss nmos_lvt l=20n nfin=4 $ as the data device
Ns3_up_b s3_up_gate previous s3_up_stack_b vss nmos_lvt l=20n nfin=4 $ same as the data_bar branch
Ns3_up_fn1 s3_up_stack_b fn7 vss vss nmos_lvt l=20n nfin=4 $ as the data device
Ns3_up_off s3_up_gate s3_off vss vss nmos_lvt l=20n nfin=1 $ static, holds pu high when off
Ns3_up_main_a s3_up_gate data_bar s3_up_main vdd pmos_lvt l=20n nfin=4 $ three in series, sets the pu fall
Ns3_up_main_fn0 s3_up_main s3_fn0_bar s3_up_share vdd pmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns3_up_main_fn1 s3_up_share fn7 vdd vdd pmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns3_up_assist_b s3_up_share previous s3_up_assist vdd pmos_lvt l=20n nfin=5 $ four in series in assist
Ns3_up_assist_fn1 s3_up_assist s3_fn1_bar vdd vdd pmos_lvt l=20n nfin=9 $ static, wide so assist keeps the main delay
Ns3_up_post_b s3_up_gate previous s3_up_post vdd pmos_lvt l=20n nfin=4 $ same as the main data device
Ns3_up_post_fn0 s3_up_post fn6 s3_up_post_share vdd pmos_lvt l=20n nfin=6 $ same as the main static devices
Ns3_up_post_fn1 s3_up_post_share s3_fn1_bar vdd vdd pmos_lvt l=20n nfin=6 $ same as the main static devices
* pull-down function, pd = (data_bar + fn0_bar)(previous + fn1_bar) on
Ns3_down_a s3_down_gate data_bar s3_down_stack_a vdd pmos_lvt l=20n nfin=3 $ two in series, sets the pd fall
Ns3_down_fn0 s3_down_stack_a s3_fn0_bar vdd vdd pmos_lvt l=20n nfin=3 $ as the data device
Ns3_down_b s3_down_gate previous s3_down_stack_b vdd pmos_lvt l=20n nfin=3 $ same as the data_bar branch
Ns3_down_fn1 s3_down_stack_b s3_fn1_bar vdd vdd pmos_lvt l=20n nfin=3 $ as the data device
Ns3_down_on s3_down_gate s3_on vdd vdd pmos_lvt l=20n nfin=1 $ static, holds pd low when off
Ns3_down_main_a s3_down_gate data_bar s3_down_main vss nmos_lvt l=20n nfin=2 $ narrow so pd rises with pu
Ns3_down_main_fn1 s3_down_main s3_fn1_bar s3_down_share vss nmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns3_down_main_fn0 s3_down_share fn6 vss vss nmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns3_down_post_b s3_down_gate previous s3_down_post vss nmos_lvt l=20n nfin=2 $ same as the main data device
Ns3_down_post_fn1 s3_down_post fn7 s3_down_post_share vss nmos_lvt l=20n nfin=6 $ same as the main static devices
Ns3_down_post_fn0 s3_down_post_share s3_fn0_bar vss vss nmos_lvt l=20n nfin=6 $ same as the main static devices
Ns3_down_assist_a s3_down_post_share data_bar s3_down_assist vss nmos_lvt l=20n nfin=5 $ four in series in assist
Ns3_down_assist_fn0 s3_down_assist fn6 vss vss nmos_lvt l=20n nfin=9 $ static, wide so assist keeps the main delay
* leg gate drivers
Ns3_pun pu3 s3_up_gate vss vss nmos_lvt l=20n nfin=11 $ drives the 72-fin P leg
Ns3_pup pu3 s3_up_gate vdd vdd pmos_lvt l=20n nfin=12 $ drives the 72-fin P leg
Ns3_pdn pd3 s3_down_gate vss vss nmos_lvt l=20n nfin=6 $ drives the 50-fin N leg
Ns3_pdp pd3 s3_down_gate vdd vdd pmos_lvt l=20n nfin=5 $ narrow so pd rises with pu
Cw_s3_fn0_bar s3_fn0_bar vss {0.15f*wire_scale}
Cw_s3_fn1_bar s3_fn1_bar vss {0.15f*wire_scale}
Cw_s3_off s3_off vss {0.15f*wire_scale}
Cw_s3_off_stack s3_off_stack vss {0.15f*wire_scale}
Cw_s3_on s3_on vss {0.15f*wire_scale}
Cw_s3_up_gate s3_up_gate vss {0.15f*wire_scale}
Cw_s3_up_stack_a s3_up_stack_a vss {0.15f*wire_scale}
Cw_s3_up_stack_b s3_up_stack_b vss {0.15f*wire_scale}
Cw_s3_up_main s3_up_main vss {0.15f*wire_scale}
Cw_s3_up_share s3_up_share vss {0.15f*wire_scale}
Cw_s3_up_assist s3_up_assist vss {0.15f*wire_scale}
Cw_s3_up_post s3_up_post vss {0.15f*wire_scale}
Cw_s3_up_post_share s3_up_post_share vss {0.15f*wire_scale}
Cw_s3_down_gate s3_down_gate vss {0.15f*wire_scale}
Cw_s3_down_stack_a s3_down_stack_a vss {0.15f*wire_scale}
Cw_s3_down_stack_b s3_down_stack_b vss {0.15f*wire_scale}
Cw_s3_down_main s3_down_main vss {0.15f*wire_scale}
Cw_s3_down_share s3_down_share vss {0.15f*wire_scale}
Cw_s3_down_post s3_down_post vss {0.15f*wire_scale}
Cw_s3_down_post_share s3_down_post_share vss {0.15f*wire_scale}
Cw_s3_down_assist s3_down_assist vss {0.15f*wire_scale}
Cw_pu3 pu3 vss {0.15f*wire_scale}
Cw_pd3 pd3 vss {0.15f*wire_scale}

* SLICE 2
* static decode
Ns2_fn0_barn s2_fn0_bar fn4 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns2_fn0_barp s2_fn0_bar fn4 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns2_fn1_barn s2_fn1_bar fn5 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns2_fn1_barp s2_fn1_bar fn5 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns2_off_n0 s2_off fn4 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns2_off_n1 s2_off fn5 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns2_off_p0 s2_off_stack fn4 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns2_off_p1 s2_off fn5 s2_off_stack vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns2_onn s2_on s2_off vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns2_onp s2_on s2_off vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
* pull-up function, pu = data_bar*fn0 + previous*fn1 + off
Ns2_up_a s2_up_gate data_bar s2_up_stack_a vss nmos_lvt l=20n nfin=4 $ two in series, sets the pu rise
Ns2_up_fn0 s2_up_stack_a fn4 vss vss nmos_lvt l=20n nfin=4 $ as the data device
Ns2_up_b s2_up_gate previous s2_up_stack_b vss nmos_lvt l=20n nfin=4 $ same as the data_bar branch
Ns2_up_fn1 s2_up_stack_b fn5 vss vss nmos_lvt l=20n nfin=4 $ as the data device
Ns2_up_off s2_up_gate s2_off vss vss nmos_lvt l=20n nfin=1 $ static, holds pu high when off
Ns2_up_main_a s2_up_gate data_bar s2_up_main vdd pmos_lvt l=20n nfin=4 $ three in series, sets the pu fall
Ns2_up_main_fn0 s2_up_main s2_fn0_bar s2_up_share vdd pmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns2_up_main_fn1 s2_up_share fn5 vdd vdd pmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns2_up_assist_b s2_up_share previous s2_up_assist vdd pmos_lvt l=20n nfin=5 $ four in series in assist
Ns2_up_assist_fn1 s2_up_assist s2_fn1_bar vdd vdd pmos_lvt l=20n nfin=9 $ static, wide so assist keeps the main delay
Ns2_up_post_b s2_up_gate previous s2_up_post vdd pmos_lvt l=20n nfin=4 $ same as the main data device
Ns2_up_post_fn0 s2_up_post fn4 s2_up_post_share vdd pmos_lvt l=20n nfin=6 $ same as the main static devices
Ns2_up_post_fn1 s2_up_post_share s2_fn1_bar vdd vdd pmos_lvt l=20n nfin=6 $ same as the main static devices
* pull-down function, pd = (data_bar + fn0_bar)(previous + fn1_bar) on
Ns2_down_a s2_down_gate data_bar s2_down_stack_a vdd pmos_lvt l=20n nfin=3 $ two in series, sets the pd fall
Ns2_down_fn0 s2_down_stack_a s2_fn0_bar vdd vdd pmos_lvt l=20n nfin=3 $ as the data device
Ns2_down_b s2_down_gate previous s2_down_stack_b vdd pmos_lvt l=20n nfin=3 $ same as the data_bar branch
Ns2_down_fn1 s2_down_stack_b s2_fn1_bar vdd vdd pmos_lvt l=20n nfin=3 $ as the data device
Ns2_down_on s2_down_gate s2_on vdd vdd pmos_lvt l=20n nfin=1 $ static, holds pd low when off
Ns2_down_main_a s2_down_gate data_bar s2_down_main vss nmos_lvt l=20n nfin=2 $ narrow so pd rises with pu
Ns2_down_main_fn1 s2_down_main s2_fn1_bar s2_down_share vss nmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns2_down_main_fn0 s2_down_share fn4 vss vss nmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns2_down_post_b s2_down_gate previous s2_down_post vss nmos_lvt l=20n nfin=2 $ same as the main data device
Ns2_down_post_fn1 s2_down_post fn5 s2_down_post_share vss nmos_lvt l=20n nfin=6 $ same as the main static devices
Ns2_down_post_fn0 s2_down_post_share s2_fn0_bar vss vss nmos_lvt l=20n nfin=6 $ same as the main static devices
Ns2_down_assist_a s2_down_post_share data_bar s2_down_assist vss nmos_lvt l=20n nfin=5 $ four in series in assist
Ns2_down_assist_fn0 s2_down_assist fn4 vss vss nmos_lvt l=20n nfin=9 $ static, wide so assist keeps the main delay
* leg gate drivers
Ns2_pun pu2 s2_up_gate vss vss nmos_lvt l=20n nfin=11 $ drives the 72-fin P leg
Ns2_pup pu2 s2_up_gate vdd vdd pmos_lvt l=20n nfin=12 $ drives the 72-fin P leg
Ns2_pdn pd2 s2_down_gate vss vss nmos_lvt l=20n nfin=6 $ drives the 50-fin N leg
Ns2_pdp pd2 s2_down_gate vdd vdd pmos_lvt l=20n nfin=5 $ narrow so pd rises with pu
Cw_s2_fn0_bar s2_fn0_bar vss {0.15f*wire_scale}
Cw_s2_fn1_bar s2_fn1_bar vss {0.15f*wire_scale}
Cw_s2_off s2_off vss {0.15f*wire_scale}
Cw_s2_off_stack s2_off_stack vss {0.15f*wire_scale}
Cw_s2_on s2_on vss {0.15f*wire_scale}
Cw_s2_up_gate s2_up_gate vss {0.15f*wire_scale}
Cw_s2_up_stack_a s2_up_stack_a vss {0.15f*wire_scale}
Cw_s2_up_stack_b s2_up_stack_b vss {0.15f*wire_scale}
Cw_s2_up_main s2_up_main vss {0.15f*wire_scale}
Cw_s2_up_share s2_up_share vss {0.15f*wire_scale}
Cw_s2_up_assist s2_up_assist vss {0.15f*wire_scale}
Cw_s2_up_post s2_up_post vss {0.15f*wire_scale}
Cw_s2_up_post_share s2_up_post_share vss {0.15f*wire_scale}
Cw_s2_down_gate s2_down_gate vss {0.15f*wire_scale}
Cw_s2_down_stack_a s2_down_stack_a vss {0.15f*wire_scale}
Cw_s2_down_stack_b s2_down_stack_b vss {0.15f*wire_scale}
Cw_s2_down_main s2_down_main vss {0.15f*wire_scale}
Cw_s2_down_share s2_down_share vss {0.15f*wire_scale}
Cw_s2_down_post s2_down_post vss {0.15f*wire_scale}
Cw_s2_down_post_share s2_down_post_share vss {0.15f*wire_scale}
Cw_s2_down_assist s2_down_assist vss {0.15f*wire_scale}
Cw_pu2 pu2 vss {0.15f*wire_scale}
Cw_pd2 pd2 vss {0.15f*wire_scale}

* SLICE 1
* static decode
Ns1_fn0_barn s1_fn0_bar fn2 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns1_fn0_barp s1_fn0_bar fn2 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns1_fn1_barn s1_fn1_bar fn3 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns1_fn1_barp s1_fn1_bar fn3 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns1_off_n0 s1_off fn2 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns1_off_n1 s1_off fn3 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns1_off_p0 s1_off_stack fn2 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns1_off_p1 s1_off fn3 s1_off_stack vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns1_onn s1_on s1_off vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns1_onp s1_on s1_off vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
* pull-up function, pu = data_bar*fn0 + previous*fn1 + off
Ns1_up_a s1_up_gate data_bar s1_up_stack_a vss nmos_lvt l=20n nfin=4 $ two in series, sets the pu rise
Ns1_up_fn0 s1_up_stack_a fn2 vss vss nmos_lvt l=20n nfin=4 $ as the data device
Ns1_up_b s1_up_gate previous s1_up_stack_b vss nmos_lvt l=20n nfin=4 $ same as the data_bar branch
Ns1_up_fn1 s1_up_stack_b fn3 vss vss nmos_lvt l=20n nfin=4 $ as the data device
Ns1_up_off s1_up_gate s1_off vss vss nmos_lvt l=20n nfin=1 $ static, holds pu high when off
Ns1_up_main_a s1_up_gate data_bar s1_up_main vdd pmos_lvt l=20n nfin=4 $ three in series, sets the pu fall
Ns1_up_main_fn0 s1_up_main s1_fn0_bar s1_up_share vdd pmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns1_up_main_fn1 s1_up_share fn3 vdd vdd pmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns1_up_assist_b s1_up_share previous s1_up_assist vdd pmos_lvt l=20n nfin=5 $ four in series in assist
Ns1_up_assist_fn1 s1_up_assist s1_fn1_bar vdd vdd pmos_lvt l=20n nfin=9 $ static, wide so assist keeps the main delay
Ns1_up_post_b s1_up_gate previous s1_up_post vdd pmos_lvt l=20n nfin=4 $ same as the main data device
Ns1_up_post_fn0 s1_up_post fn2 s1_up_post_share vdd pmos_lvt l=20n nfin=6 $ same as the main static devices
Ns1_up_post_fn1 s1_up_post_share s1_fn1_bar vdd vdd pmos_lvt l=20n nfin=6 $ same as the main static devices
* pull-down function, pd = (data_bar + fn0_bar)(previous + fn1_bar) on
Ns1_down_a s1_down_gate data_bar s1_down_stack_a vdd pmos_lvt l=20n nfin=3 $ two in series, sets the pd fall
Ns1_down_fn0 s1_down_stack_a s1_fn0_bar vdd vdd pmos_lvt l=20n nfin=3 $ as the data device
Ns1_down_b s1_down_gate previous s1_down_stack_b vdd pmos_lvt l=20n nfin=3 $ same as the data_bar branch
Ns1_down_fn1 s1_down_stack_b s1_fn1_bar vdd vdd pmos_lvt l=20n nfin=3 $ as the data device
Ns1_down_on s1_down_gate s1_on vdd vdd pmos_lvt l=20n nfin=1 $ static, holds pd low when off
Ns1_down_main_a s1_down_gate data_bar s1_down_main vss nmos_lvt l=20n nfin=2 $ narrow so pd rises with pu
Ns1_down_main_fn1 s1_down_main s1_fn1_bar s1_down_share vss nmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns1_down_main_fn0 s1_down_share fn2 vss vss nmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns1_down_post_b s1_down_gate previous s1_down_post vss nmos_lvt l=20n nfin=2 $ same as the main data device
Ns1_down_post_fn1 s1_down_post fn3 s1_down_post_share vss nmos_lvt l=20n nfin=6 $ same as the main static devices
Ns1_down_post_fn0 s1_down_post_share s1_fn0_bar vss vss nmos_lvt l=20n nfin=6 $ same as the main static devices
Ns1_down_assist_a s1_down_post_share data_bar s1_down_assist vss nmos_lvt l=20n nfin=5 $ four in series in assist
Ns1_down_assist_fn0 s1_down_assist fn2 vss vss nmos_lvt l=20n nfin=9 $ static, wide so assist keeps the main delay
* leg gate drivers
Ns1_pun pu1 s1_up_gate vss vss nmos_lvt l=20n nfin=11 $ drives the 72-fin P leg
Ns1_pup pu1 s1_up_gate vdd vdd pmos_lvt l=20n nfin=12 $ drives the 72-fin P leg
Ns1_pdn pd1 s1_down_gate vss vss nmos_lvt l=20n nfin=6 $ drives the 50-fin N leg
Ns1_pdp pd1 s1_down_gate vdd vdd pmos_lvt l=20n nfin=5 $ narrow so pd rises with pu
Cw_s1_fn0_bar s1_fn0_bar vss {0.15f*wire_scale}
Cw_s1_fn1_bar s1_fn1_bar vss {0.15f*wire_scale}
Cw_s1_off s1_off vss {0.15f*wire_scale}
Cw_s1_off_stack s1_off_stack vss {0.15f*wire_scale}
Cw_s1_on s1_on vss {0.15f*wire_scale}
Cw_s1_up_gate s1_up_gate vss {0.15f*wire_scale}
Cw_s1_up_stack_a s1_up_stack_a vss {0.15f*wire_scale}
Cw_s1_up_stack_b s1_up_stack_b vss {0.15f*wire_scale}
Cw_s1_up_main s1_up_main vss {0.15f*wire_scale}
Cw_s1_up_share s1_up_share vss {0.15f*wire_scale}
Cw_s1_up_assist s1_up_assist vss {0.15f*wire_scale}
Cw_s1_up_post s1_up_post vss {0.15f*wire_scale}
Cw_s1_up_post_share s1_up_post_share vss {0.15f*wire_scale}
Cw_s1_down_gate s1_down_gate vss {0.15f*wire_scale}
Cw_s1_down_stack_a s1_down_stack_a vss {0.15f*wire_scale}
Cw_s1_down_stack_b s1_down_stack_b vss {0.15f*wire_scale}
Cw_s1_down_main s1_down_main vss {0.15f*wire_scale}
Cw_s1_down_share s1_down_share vss {0.15f*wire_scale}
Cw_s1_down_post s1_down_post vss {0.15f*wire_scale}
Cw_s1_down_post_share s1_down_post_share vss {0.15f*wire_scale}
Cw_s1_down_assist s1_down_assist vss {0.15f*wire_scale}
Cw_pu1 pu1 vss {0.15f*wire_scale}
Cw_pd1 pd1 vss {0.15f*wire_scale}

* SLICE 0
* static decode
Ns0_fn0_barn s0_fn0_bar fn0 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns0_fn0_barp s0_fn0_bar fn0 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns0_fn1_barn s0_fn1_bar fn1 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns0_fn1_barp s0_fn1_bar fn1 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns0_off_n0 s0_off fn0 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns0_off_n1 s0_off fn1 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns0_off_p0 s0_off_stack fn0 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns0_off_p1 s0_off fn1 s0_off_stack vdd pmos_lvt l=20n nfin=1 $ static, minimum
Ns0_onn s0_on s0_off vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ns0_onp s0_on s0_off vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
* pull-up function, pu = data_bar*fn0 + previous*fn1 + off
Ns0_up_a s0_up_gate data_bar s0_up_stack_a vss nmos_lvt l=20n nfin=4 $ two in series, sets the pu rise
Ns0_up_fn0 s0_up_stack_a fn0 vss vss nmos_lvt l=20n nfin=4 $ as the data device
Ns0_up_b s0_up_gate previous s0_up_stack_b vss nmos_lvt l=20n nfin=4 $ same as the data_bar branch
Ns0_up_fn1 s0_up_stack_b fn1 vss vss nmos_lvt l=20n nfin=4 $ as the data device
Ns0_up_off s0_up_gate s0_off vss vss nmos_lvt l=20n nfin=1 $ static, holds pu high when off
Ns0_up_main_a s0_up_gate data_bar s0_up_main vdd pmos_lvt l=20n nfin=4 $ three in series, sets the pu fall
Ns0_up_main_fn0 s0_up_main s0_fn0_bar s0_up_share vdd pmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns0_up_main_fn1 s0_up_share fn1 vdd vdd pmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns0_up_assist_b s0_up_share previous s0_up_assist vdd pmos_lvt l=20n nfin=5 $ four in series in assist
Ns0_up_assist_fn1 s0_up_assist s0_fn1_bar vdd vdd pmos_lvt l=20n nfin=9 $ static, wide so assist keeps the main delay
Ns0_up_post_b s0_up_gate previous s0_up_post vdd pmos_lvt l=20n nfin=4 $ same as the main data device
Ns0_up_post_fn0 s0_up_post fn0 s0_up_post_share vdd pmos_lvt l=20n nfin=6 $ same as the main static devices
Ns0_up_post_fn1 s0_up_post_share s0_fn1_bar vdd vdd pmos_lvt l=20n nfin=6 $ same as the main static devices
* pull-down function, pd = (data_bar + fn0_bar)(previous + fn1_bar) on
Ns0_down_a s0_down_gate data_bar s0_down_stack_a vdd pmos_lvt l=20n nfin=3 $ two in series, sets the pd fall
Ns0_down_fn0 s0_down_stack_a s0_fn0_bar vdd vdd pmos_lvt l=20n nfin=3 $ as the data device
Ns0_down_b s0_down_gate previous s0_down_stack_b vdd pmos_lvt l=20n nfin=3 $ same as the data_bar branch
Ns0_down_fn1 s0_down_stack_b s0_fn1_bar vdd vdd pmos_lvt l=20n nfin=3 $ as the data device
Ns0_down_on s0_down_gate s0_on vdd vdd pmos_lvt l=20n nfin=1 $ static, holds pd low when off
Ns0_down_main_a s0_down_gate data_bar s0_down_main vss nmos_lvt l=20n nfin=2 $ narrow so pd rises with pu
Ns0_down_main_fn1 s0_down_main s0_fn1_bar s0_down_share vss nmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns0_down_main_fn0 s0_down_share fn0 vss vss nmos_lvt l=20n nfin=6 $ static, wide to keep the stack fast
Ns0_down_post_b s0_down_gate previous s0_down_post vss nmos_lvt l=20n nfin=2 $ same as the main data device
Ns0_down_post_fn1 s0_down_post fn1 s0_down_post_share vss nmos_lvt l=20n nfin=6 $ same as the main static devices
Ns0_down_post_fn0 s0_down_post_share s0_fn0_bar vss vss nmos_lvt l=20n nfin=6 $ same as the main static devices
Ns0_down_assist_a s0_down_post_share data_bar s0_down_assist vss nmos_lvt l=20n nfin=5 $ four in series in assist
Ns0_down_assist_fn0 s0_down_assist fn0 vss vss nmos_lvt l=20n nfin=9 $ static, wide so assist keeps the main delay
* leg gate drivers
Ns0_pun pu0 s0_up_gate vss vss nmos_lvt l=20n nfin=11 $ drives the 72-fin P leg
Ns0_pup pu0 s0_up_gate vdd vdd pmos_lvt l=20n nfin=12 $ drives the 72-fin P leg
Ns0_pdn pd0 s0_down_gate vss vss nmos_lvt l=20n nfin=6 $ drives the 50-fin N leg
Ns0_pdp pd0 s0_down_gate vdd vdd pmos_lvt l=20n nfin=5 $ narrow so pd rises with pu
Cw_s0_fn0_bar s0_fn0_bar vss {0.15f*wire_scale}
Cw_s0_fn1_bar s0_fn1_bar vss {0.15f*wire_scale}
Cw_s0_off s0_off vss {0.15f*wire_scale}
Cw_s0_off_stack s0_off_stack vss {0.15f*wire_scale}
Cw_s0_on s0_on vss {0.15f*wire_scale}
Cw_s0_up_gate s0_up_gate vss {0.15f*wire_scale}
Cw_s0_up_stack_a s0_up_stack_a vss {0.15f*wire_scale}
Cw_s0_up_stack_b s0_up_stack_b vss {0.15f*wire_scale}
Cw_s0_up_main s0_up_main vss {0.15f*wire_scale}
Cw_s0_up_share s0_up_share vss {0.15f*wire_scale}
Cw_s0_up_assist s0_up_assist vss {0.15f*wire_scale}
Cw_s0_up_post s0_up_post vss {0.15f*wire_scale}
Cw_s0_up_post_share s0_up_post_share vss {0.15f*wire_scale}
Cw_s0_down_gate s0_down_gate vss {0.15f*wire_scale}
Cw_s0_down_stack_a s0_down_stack_a vss {0.15f*wire_scale}
Cw_s0_down_stack_b s0_down_stack_b vss {0.15f*wire_scale}
Cw_s0_down_main s0_down_main vss {0.15f*wire_scale}
Cw_s0_down_share s0_down_share vss {0.15f*wire_scale}
Cw_s0_down_post s0_down_post vss {0.15f*wire_scale}
Cw_s0_down_post_share s0_down_post_share vss {0.15f*wire_scale}
Cw_s0_down_assist s0_down_assist vss {0.15f*wire_scale}
Cw_pu0 pu0 vss {0.15f*wire_scale}
Cw_pd0 pd0 vss {0.15f*wire_scale}

.ends tx_predriver
