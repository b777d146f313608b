* ronboost comparator

.subckt rb_comparator vfb vrst clk dec rdy vout vdd vss

* buffer clk at vdd
Mclk_n clkb clk vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives 9 fF in 10 ns
Mclk_p clkb clk vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives 9 fF in 10 ns
Mclk_buf_n clk_buf clkb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives 18 fF in 10 ns
Mclk_buf_p clk_buf clkb vdd vdd sg13_hv_pmos w=0.6u l=0.4u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives 18 fF in 10 ns

* lift the clock to vout
* The clock is coupled through capacitors and clamped at vout, so vout pays no level-shifter current.
Xcouple_clk clk_hv clk_buf cap_cmim w=3u l=3u $ 13.5 fF, four times the clk_hv load
Xcouple_clkb clkb_hv clkb cap_cmim w=2u l=2u $ 6 fF, three times the clkb_hv load
Mclamp_clk clk_hv clkb_hv vout vout sg13_hv_pmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mclamp_clkb clkb_hv clk_hv vout vout sg13_hv_pmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum

* compare vfb with vrst
* The NMOS latch pair is narrow and long to slow the regeneration where it starts. With a fast
* pair, ngspice stepped into the start of regeneration with steps set by the outputs' smooth
* rise, and PSP, which limits no voltage between Newton iterates, ran away (note on comparator
* regeneration stops).
Mtail tail clk_hv vout vout sg13_hv_pmos w=0.6u l=0.4u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ fast output edges for the latch
Minput_fb node_fb vfb tail vout sg13_hv_pmos w=2u l=1.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matching, 2.4 um2
Minput_ref node_ref vrst tail vout sg13_hv_pmos w=2u l=1.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matching, 2.4 um2
Mlatch_p_fb out_fb out_ref node_fb vout sg13_hv_pmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ 0.16 um2, small charge
Mlatch_p_ref out_ref out_fb node_ref vout sg13_hv_pmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ 0.16 um2, small charge
Mlatch_n_fb out_fb out_ref vss vss sg13_hv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ narrow, slow regeneration
Mlatch_n_ref out_ref out_fb vss vss sg13_hv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ narrow, slow regeneration
Mreset_fb out_fb clk_buf vss vss sg13_hv_nmos w=0.15u l=0.45u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mreset_ref out_ref clk_buf vss vss sg13_hv_nmos w=0.15u l=0.45u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum

* load both inputs equally
Xinput_fb vfb vss cap_cmim w=10u l=10u $ 150 fF, kickback under 5 mV
Xinput_ref vrst vss cap_cmim w=10u l=10u $ 150 fF, equal to vfb

* hold the decision
* Each set device has its source on the opposite output, so it conducts only on the difference of
* the outputs. Both outputs linger near 0.7 V while the StrongARM resolves a balanced input, and
* set devices on vss then pulled the held high side down by 75 mV (note on clock-edge stops).
* The set devices are long because each dumps the held node's charge into the losing output. With
* the narrow NMOS latch, short ones undid a change of state, and dec missed a 20 mV step at fast.
Mdec_p1 dec_mid1 out_ref vout vout sg13_hv_pmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mdec_p2 dec_hv dec_hv_b dec_mid1 vout sg13_hv_pmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, limits current while it flips
Mdec_n1 dec_hv out_ref out_fb vss sg13_hv_nmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, slow charge into the losing output
Mdec_n2 dec_hv dec_hv_b vss vss sg13_hv_nmos w=0.15u l=0.45u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mdec_p3 dec_mid2 out_fb vout vout sg13_hv_pmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mdec_p4 dec_hv_b dec_hv dec_mid2 vout sg13_hv_pmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, limits current while it flips
Mdec_n3 dec_hv_b out_fb out_ref vss sg13_hv_nmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, slow charge into the losing output
Mdec_n4 dec_hv_b dec_hv vss vss sg13_hv_nmos w=0.15u l=0.45u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum

* shift dec down to vdd
Mdec_out_n dec dec_hv_b vss vss sg13_hv_nmos w=0.15u l=0.45u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, one cell input
Mdec_out_p dec dec_hv_b vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one cell input at 1.08 V

* compare vfb with vdd for rdy
* rdy therefore rises near vout = vdd + Vgs of the replica, about 2.05 V.
Mready_tail ready_tail clk_hv vout vout sg13_hv_pmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mready_input_fb ready_node_fb vfb ready_tail vout sg13_hv_pmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, threshold is coarse
Mready_input_vdd ready_node_vdd vdd ready_tail vout sg13_hv_pmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, threshold is coarse
Mready_latch_p_fb ready_out_fb ready_out_vdd ready_node_fb vout sg13_hv_pmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mready_latch_p_vdd ready_out_vdd ready_out_fb ready_node_vdd vout sg13_hv_pmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mready_latch_n_fb ready_out_fb ready_out_vdd vss vss sg13_hv_nmos w=0.15u l=0.45u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mready_latch_n_vdd ready_out_vdd ready_out_fb vss vss sg13_hv_nmos w=0.15u l=0.45u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mready_reset_fb ready_out_fb clk_buf vss vss sg13_hv_nmos w=0.15u l=0.45u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mready_reset_vdd ready_out_vdd clk_buf vss vss sg13_hv_nmos w=0.15u l=0.45u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum

* hold the ready state
Mready_p1 ready_mid1 ready_out_fb vout vout sg13_hv_pmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mready_p2 ready ready_b ready_mid1 vout sg13_hv_pmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mready_n1 ready ready_out_fb ready_out_vdd vss sg13_hv_nmos w=0.15u l=0.45u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, set on the difference as for dec
Mready_n2 ready ready_b vss vss sg13_hv_nmos w=0.15u l=0.45u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mready_p3 ready_mid2 ready_out_vdd vout vout sg13_hv_pmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mready_p4 ready_b ready ready_mid2 vout sg13_hv_pmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mready_n3 ready_b ready_out_vdd ready_out_fb vss sg13_hv_nmos w=0.15u l=0.45u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, set on the difference as for dec
Mready_n4 ready_b ready vss vss sg13_hv_nmos w=0.15u l=0.45u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum

* keep ready low from the vdd side
* The latch has no defined state while vout is below 1 V. This keeper, gated from rdy_b at vdd, holds
* ready low until the ready StrongARM sets it, and is off once rdy is high.
Mready_keep ready rdy_b vss vss sg13_hv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, a set must overcome it

* shift rdy down to vdd
Mrdy_b_n rdy_b ready vss vss sg13_hv_nmos w=0.15u l=0.9u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak, rdy_b high during the vdd ramp
Mrdy_b_p rdy_b ready vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ strong, rdy_b high during the vdd ramp
Mrdy_n rdy rdy_b vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ strong, rdy low during the vdd ramp
Mrdy_p rdy rdy_b vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak, rdy low during the vdd ramp

* add wire load
Xwire_clkb clkb vss cparasitic c=1f $ 10 um
Xwire_clk_buf clk_buf vss cparasitic c=1.5f $ 15 um, to the four resets
Xwire_clk_hv clk_hv vss cparasitic c=1.5f $ 15 um, to both tails
Xwire_clkb_hv clkb_hv vss cparasitic c=1f $ 10 um
Xwire_tail tail vss cparasitic c=0.5f $ 5 um
Xwire_node_fb node_fb vss cparasitic c=0.5f $ 5 um
Xwire_node_ref node_ref vss cparasitic c=0.5f $ 5 um
Xwire_out_fb out_fb vss cparasitic c=1f $ 10 um
Xwire_out_ref out_ref vss cparasitic c=1f $ 10 um
Xwire_dec_mid1 dec_mid1 vss cparasitic c=0.3f $ 3 um
Xwire_dec_mid2 dec_mid2 vss cparasitic c=0.3f $ 3 um
Xwire_dec_hv dec_hv vss cparasitic c=1f $ 10 um
Xwire_dec_hv_b dec_hv_b vss cparasitic c=1f $ 10 um
Xwire_ready_tail ready_tail vss cparasitic c=0.5f $ 5 um
Xwire_ready_node_fb ready_node_fb vss cparasitic c=0.5f $ 5 um
Xwire_ready_node_vdd ready_node_vdd vss cparasitic c=0.5f $ 5 um
Xwire_ready_out_fb ready_out_fb vss cparasitic c=1f $ 10 um
Xwire_ready_out_vdd ready_out_vdd vss cparasitic c=1f $ 10 um
Xwire_ready_mid1 ready_mid1 vss cparasitic c=0.3f $ 3 um
Xwire_ready_mid2 ready_mid2 vss cparasitic c=0.3f $ 3 um
Xwire_ready ready vss cparasitic c=1f $ 10 um
Xwire_ready_b ready_b vss cparasitic c=1f $ 10 um
Xwire_rdy_b rdy_b vss cparasitic c=1f $ 10 um
.ends rb_comparator
