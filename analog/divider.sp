.subckt divider vdd vss clk divn4 divn3 divn2 divn1 divn0 div_rst div

* CLOCK ENTRY
* clk enters the divider only through this kit INVx2_ASAP7_75t_R, so the other buffers carry an equal copy.
xclkin vss vdd clk clk_n INVx2_ASAP7_75t_R
Nck_n clk_buf clk_n vss vss nmos_lvt l=20n nfin=6   $ drives 12 TSPC clock gates
Nck_p clk_buf clk_n vdd vdd pmos_lvt l=20n nfin=6

* RESET RELEASE
* div_rst is released on a reference edge, which in lock lands within a few tens of ps of a clk
* rising edge, so the edge counted first used to depend on the corner. div_rst is therefore taken
* by a flip-flop on the clk falling edge, half a period from that race, and the internal reset is
* div_rst or that flip-flop, so it asserts at once (the ring stops in standby) and releases after
* a falling edge. Counting then goes on from the state one edge after 100/00, so in lock div keeps
* the place it has when the edge near the release counts.
* flip-flop r on clk_n: rst_q = div_rst
Nr1 rst_r_x div_rst vss vss nmos_lvt l=20n nfin=2
Nr2 rst_r_m1 div_rst vdd vdd pmos_lvt l=20n nfin=2
Nr3 rst_r_x clk_n rst_r_m1 vdd pmos_lvt l=20n nfin=2
Nr4 rst_r_y clk_n vdd vdd pmos_lvt l=20n nfin=2
Nr5 rst_r_y rst_r_x rst_r_m2 vss nmos_lvt l=20n nfin=2
Nr6 rst_r_m2 clk_n vss vss nmos_lvt l=20n nfin=2
Nr7 rst_qn rst_r_y vdd vdd pmos_lvt l=20n nfin=2
Nr8 rst_qn clk_n rst_r_m3 vss nmos_lvt l=20n nfin=2
Nr9 rst_r_m3 rst_r_y vss vss nmos_lvt l=20n nfin=2
Nr10 rst_q rst_qn vss vss nmos_lvt l=20n nfin=2
Nr11 rst_q rst_qn vdd vdd pmos_lvt l=20n nfin=2
* rst_n = not (div_rst or rst_q), rst = not rst_n
Nrst1 rst_n div_rst vss vss nmos_lvt l=20n nfin=2
Nrst2 rst_n rst_q vss vss nmos_lvt l=20n nfin=2
Nrst3 rst_or_m div_rst vdd vdd pmos_lvt l=20n nfin=4
Nrst4 rst_n rst_q rst_or_m vdd pmos_lvt l=20n nfin=4
Nrst5 rst rst_n vss vss nmos_lvt l=20n nfin=2
Nrst6 rst rst_n vdd vdd pmos_lvt l=20n nfin=2

* PRESCALER 4/5
* Three TSPC flip-flops (a, b, c) count 4 or 5 clk edges, 5 when swallow is high.
* Reset holds the outputs at 110. It is released while clk is low, so the first stages have
* settled on that state before the next rising edge whatever they computed during reset.
* The output of b is stored inverted (pre_bn) and pre_b is its buffer.
* Every clocked device sits next to the node it drives, so charge shared from a stack
* cannot disturb a stage that is holding.

* flip-flop a: next a = not(b or (c and swallow))
Na1 pre_a_x pre_b vss vss nmos_lvt l=20n nfin=3
Na2 pre_a_x pre_c pre_a_m1 vss nmos_lvt l=20n nfin=3
Na3 pre_a_m1 swallow vss vss nmos_lvt l=20n nfin=3
Na4 pre_a_m2 pre_b vdd vdd pmos_lvt l=20n nfin=6   $ three-high stack must rise within half a period at 8 GHz
Na5 pre_a_m3 pre_c pre_a_m2 vdd pmos_lvt l=20n nfin=6
Na6 pre_a_m3 swallow pre_a_m2 vdd pmos_lvt l=20n nfin=6
Na7 pre_a_x clk_buf pre_a_m3 vdd pmos_lvt l=20n nfin=6
Na8 pre_a_y clk_buf vdd vdd pmos_lvt l=20n nfin=3
Na9 pre_a_y pre_a_x pre_a_m4 vss nmos_lvt l=20n nfin=3
Na10 pre_a_m4 clk_buf vss vss nmos_lvt l=20n nfin=3
Na11 pre_a pre_a_y vdd vdd pmos_lvt l=20n nfin=3
Na12 pre_a clk_buf pre_a_m5 vss nmos_lvt l=20n nfin=3
Na13 pre_a_m5 pre_a_y pre_a_m6 vss nmos_lvt l=20n nfin=3
Na14 pre_a_m6 rst_n vss vss nmos_lvt l=20n nfin=3
Na15 pre_a rst_n vdd vdd pmos_lvt l=20n nfin=1

* flip-flop b, inverted output: next b = a, reset to 1
Nb1 pre_b_x pre_a vss vss nmos_lvt l=20n nfin=4
Nb2 pre_b_m1 pre_a vdd vdd pmos_lvt l=20n nfin=4
Nb3 pre_b_x clk_buf pre_b_m1 vdd pmos_lvt l=20n nfin=4
Nb4 pre_b_y clk_buf vdd vdd pmos_lvt l=20n nfin=3
Nb5 pre_b_y pre_b_x pre_b_m2 vss nmos_lvt l=20n nfin=3
Nb6 pre_b_m2 clk_buf vss vss nmos_lvt l=20n nfin=3
Nb10 pre_b_m4 rst vdd vdd pmos_lvt l=20n nfin=4
Nb7 pre_bn pre_b_y pre_b_m4 vdd pmos_lvt l=20n nfin=4
Nb8 pre_bn clk_buf pre_b_m3 vss nmos_lvt l=20n nfin=3
Nb9 pre_b_m3 pre_b_y vss vss nmos_lvt l=20n nfin=3
Nb11 pre_bn rst vss vss nmos_lvt l=20n nfin=1

* flip-flop c
Nc1 pre_c_x pre_bn vss vss nmos_lvt l=20n nfin=3
Nc2 pre_c_m1 pre_bn vdd vdd pmos_lvt l=20n nfin=4
Nc3 pre_c_x clk_buf pre_c_m1 vdd pmos_lvt l=20n nfin=4
Nc4 pre_c_y clk_buf vdd vdd pmos_lvt l=20n nfin=3
Nc5 pre_c_y pre_c_x pre_c_m2 vss nmos_lvt l=20n nfin=3
Nc6 pre_c_m2 clk_buf vss vss nmos_lvt l=20n nfin=3
Nc7 pre_c_m3 pre_c_y vdd vdd pmos_lvt l=20n nfin=3
Nc8 pre_c rst pre_c_m3 vdd pmos_lvt l=20n nfin=3
Nc9 pre_c clk_buf pre_c_m4 vss nmos_lvt l=20n nfin=3
Nc10 pre_c_m4 pre_c_y vss vss nmos_lvt l=20n nfin=3
Nc11 pre_c rst vss vss nmos_lvt l=20n nfin=1

* prescaler output, held low in reset
* The counter is clocked by pre_b. Held low through reset, pre_b rises as the reset is released and
* steps the counter from 00 to 10 at once, so prescaler and counter leave reset together in the
* state one clk edge after 100/00. A counter reset at 10 with pre_b high stepped on release instead.
Nbo1 pre_b pre_bn vss vss nmos_lvt l=20n nfin=4
Nbo3 pre_b rst vss vss nmos_lvt l=20n nfin=2
Nbo4 pre_b_m5 rst vdd vdd pmos_lvt l=20n nfin=6
Nbo2 pre_b pre_bn pre_b_m5 vdd pmos_lvt l=20n nfin=6

* COUNTER
* Two TSPC flip-flops (u, v) clocked by pre_b step 00, 10, 11, 01 (divn4 high) or 00, 10, 11.
* rvt keeps the dynamic nodes alive over a half period near 700 MHz at 125 C.

* flip-flop u: next u = not v
Nu1 cnt_u_x cnt_v vss vss nmos_rvt l=20n nfin=2
Nu2 cnt_u_m1 cnt_v vdd vdd pmos_rvt l=20n nfin=2
Nu3 cnt_u_x pre_b cnt_u_m1 vdd pmos_rvt l=20n nfin=2
Nu4 cnt_u_y pre_b vdd vdd pmos_rvt l=20n nfin=2
Nu5 cnt_u_y cnt_u_x cnt_u_m2 vss nmos_rvt l=20n nfin=2
Nu6 cnt_u_m2 pre_b vss vss nmos_rvt l=20n nfin=2
Nu7 cnt_u_m3 cnt_u_y vdd vdd pmos_rvt l=20n nfin=2
Nu8 cnt_u rst cnt_u_m3 vdd pmos_rvt l=20n nfin=2
Nu9 cnt_u pre_b cnt_u_m4 vss nmos_rvt l=20n nfin=2
Nu10 cnt_u_m4 cnt_u_y vss vss nmos_rvt l=20n nfin=2
Nu11 cnt_u rst vss vss nmos_rvt l=20n nfin=1

* flip-flop v: next v = u and not (v and three_step)
Nv1 cnt_v_x cnt_un vss vss nmos_rvt l=20n nfin=2
Nv2 cnt_v_x cnt_v cnt_v_m1 vss nmos_rvt l=20n nfin=2
Nv3 cnt_v_m1 three_step vss vss nmos_rvt l=20n nfin=2
Nv4 cnt_v_m2 cnt_un vdd vdd pmos_rvt l=20n nfin=3
Nv5 cnt_v_m3 cnt_v cnt_v_m2 vdd pmos_rvt l=20n nfin=3
Nv6 cnt_v_m3 three_step cnt_v_m2 vdd pmos_rvt l=20n nfin=3
Nv7 cnt_v_x pre_b cnt_v_m3 vdd pmos_rvt l=20n nfin=3
Nv8 cnt_v_y pre_b vdd vdd pmos_rvt l=20n nfin=2
Nv9 cnt_v_y cnt_v_x cnt_v_m4 vss nmos_rvt l=20n nfin=2
Nv10 cnt_v_m4 pre_b vss vss nmos_rvt l=20n nfin=2
Nv11 cnt_v_m5 cnt_v_y vdd vdd pmos_rvt l=20n nfin=2
Nv12 cnt_v rst cnt_v_m5 vdd pmos_rvt l=20n nfin=2
Nv13 cnt_v pre_b cnt_v_m6 vss nmos_rvt l=20n nfin=2
Nv14 cnt_v_m6 cnt_v_y vss vss nmos_rvt l=20n nfin=2
Nv15 cnt_v rst vss vss nmos_rvt l=20n nfin=1

* counter inverters and output
Nun1 cnt_un cnt_u vss vss nmos_rvt l=20n nfin=2
Nun2 cnt_un cnt_u vdd vdd pmos_rvt l=20n nfin=2
Nvn1 cnt_vn cnt_v vss vss nmos_rvt l=20n nfin=2
Nvn2 cnt_vn cnt_v vdd vdd pmos_rvt l=20n nfin=2
Ndo1 div cnt_un vss vss nmos_lvt l=20n nfin=4
Ndo2 div cnt_un vdd vdd pmos_lvt l=20n nfin=4

* SWALLOW SELECT
* N = 4 (3 + divn4) + 2 divn1 + divn0, so divn3 and divn2 are not used for N = 14 to 19.
* swallow = divn1 (not v) + divn1 divn0 u + divn0 (not u) (not v)
Nt1 three_step divn4 vss vss nmos_rvt l=20n nfin=1
Nt2 three_step divn4 vdd vdd pmos_rvt l=20n nfin=1
Ns1 swallow_n cnt_vn swallow_m1 vss nmos_rvt l=20n nfin=2
Ns2 swallow_m1 divn1 vss vss nmos_rvt l=20n nfin=2
Ns3 swallow_m1 divn0 swallow_m2 vss nmos_rvt l=20n nfin=2
Ns4 swallow_m2 cnt_un vss vss nmos_rvt l=20n nfin=2
Ns5 swallow_n divn1 swallow_m3 vss nmos_rvt l=20n nfin=2
Ns6 swallow_m3 divn0 swallow_m4 vss nmos_rvt l=20n nfin=2
Ns7 swallow_m4 cnt_u vss vss nmos_rvt l=20n nfin=2
Ns8 swallow_m5 divn1 vdd vdd pmos_rvt l=20n nfin=2
Ns9 swallow_m5 divn0 vdd vdd pmos_rvt l=20n nfin=2
Ns10 swallow_m5 cnt_u vdd vdd pmos_rvt l=20n nfin=2
Ns11 swallow_n cnt_vn swallow_m5 vdd pmos_rvt l=20n nfin=2
Ns12 swallow_m6 divn1 swallow_m5 vdd pmos_rvt l=20n nfin=2
Ns13 swallow_n divn0 swallow_m6 vdd pmos_rvt l=20n nfin=2
Ns14 swallow_n cnt_un swallow_m6 vdd pmos_rvt l=20n nfin=2
Nsw1 swallow swallow_n vss vss nmos_rvt l=20n nfin=2
Nsw2 swallow swallow_n vdd vdd pmos_rvt l=20n nfin=2

* WIRE LOAD
Cw_clk_buf clk_buf vss {0.15f*wire}
Cw_clk_n clk_n vss {0.15f*wire}
Cw_cnt_u cnt_u vss {0.15f*wire}
Cw_cnt_u_m1 cnt_u_m1 vss {0.15f*wire}
Cw_cnt_u_m2 cnt_u_m2 vss {0.15f*wire}
Cw_cnt_u_m3 cnt_u_m3 vss {0.15f*wire}
Cw_cnt_u_m4 cnt_u_m4 vss {0.15f*wire}
Cw_cnt_u_x cnt_u_x vss {0.15f*wire}
Cw_cnt_u_y cnt_u_y vss {0.15f*wire}
Cw_cnt_un cnt_un vss {0.15f*wire}
Cw_cnt_v cnt_v vss {0.15f*wire}
Cw_cnt_v_m1 cnt_v_m1 vss {0.15f*wire}
Cw_cnt_v_m2 cnt_v_m2 vss {0.15f*wire}
Cw_cnt_v_m3 cnt_v_m3 vss {0.15f*wire}
Cw_cnt_v_m4 cnt_v_m4 vss {0.15f*wire}
Cw_cnt_v_m5 cnt_v_m5 vss {0.15f*wire}
Cw_cnt_v_m6 cnt_v_m6 vss {0.15f*wire}
Cw_cnt_v_x cnt_v_x vss {0.15f*wire}
Cw_cnt_v_y cnt_v_y vss {0.15f*wire}
Cw_cnt_vn cnt_vn vss {0.15f*wire}
Cw_pre_a pre_a vss {0.15f*wire}
Cw_pre_a_m1 pre_a_m1 vss {0.15f*wire}
Cw_pre_a_m2 pre_a_m2 vss {0.15f*wire}
Cw_pre_a_m3 pre_a_m3 vss {0.15f*wire}
Cw_pre_a_m4 pre_a_m4 vss {0.15f*wire}
Cw_pre_a_m5 pre_a_m5 vss {0.15f*wire}
Cw_pre_a_m6 pre_a_m6 vss {0.15f*wire}
Cw_pre_a_x pre_a_x vss {0.15f*wire}
Cw_pre_a_y pre_a_y vss {0.15f*wire}
Cw_pre_b pre_b vss {0.15f*wire}
Cw_pre_b_m1 pre_b_m1 vss {0.15f*wire}
Cw_pre_b_m2 pre_b_m2 vss {0.15f*wire}
Cw_pre_b_m3 pre_b_m3 vss {0.15f*wire}
Cw_pre_b_m4 pre_b_m4 vss {0.15f*wire}
Cw_pre_b_m5 pre_b_m5 vss {0.15f*wire}
Cw_pre_b_x pre_b_x vss {0.15f*wire}
Cw_pre_b_y pre_b_y vss {0.15f*wire}
Cw_pre_bn pre_bn vss {0.15f*wire}
Cw_pre_c pre_c vss {0.15f*wire}
Cw_pre_c_m1 pre_c_m1 vss {0.15f*wire}
Cw_pre_c_m2 pre_c_m2 vss {0.15f*wire}
Cw_pre_c_m3 pre_c_m3 vss {0.15f*wire}
Cw_pre_c_m4 pre_c_m4 vss {0.15f*wire}
Cw_pre_c_x pre_c_x vss {0.15f*wire}
Cw_pre_c_y pre_c_y vss {0.15f*wire}
Cw_rst_n rst_n vss {0.15f*wire}
Cw_rst rst vss {0.15f*wire}
Cw_rst_or_m rst_or_m vss {0.15f*wire}
Cw_rst_q rst_q vss {0.15f*wire}
Cw_rst_qn rst_qn vss {0.15f*wire}
Cw_rst_r_x rst_r_x vss {0.15f*wire}
Cw_rst_r_y rst_r_y vss {0.15f*wire}
Cw_rst_r_m1 rst_r_m1 vss {0.15f*wire}
Cw_rst_r_m2 rst_r_m2 vss {0.15f*wire}
Cw_rst_r_m3 rst_r_m3 vss {0.15f*wire}
Cw_swallow swallow vss {0.15f*wire}
Cw_swallow_m1 swallow_m1 vss {0.15f*wire}
Cw_swallow_m2 swallow_m2 vss {0.15f*wire}
Cw_swallow_m3 swallow_m3 vss {0.15f*wire}
Cw_swallow_m4 swallow_m4 vss {0.15f*wire}
Cw_swallow_m5 swallow_m5 vss {0.15f*wire}
Cw_swallow_m6 swallow_m6 vss {0.15f*wire}
Cw_swallow_n swallow_n vss {0.15f*wire}
Cw_three_step three_step vss {0.15f*wire}
.ends divider
