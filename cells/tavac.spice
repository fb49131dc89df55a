.subckt tavac VINP VINN VREFP VREFN VCM CLK PD REFINE DATA11 DATA10 DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 DONE VDDA VDDD VSS

* controller, run by icarus inside ngspice
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tavac_control.vvp"]
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_circuit dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.1n t_fall=0.1n
xin_clk CLK VSS VSS VDDD VDDD clk_in sky130_fd_sc_hd__buf_2
xin_pd PD VSS VSS VDDD VDDD pd_in sky130_fd_sc_hd__buf_2
xin_comp COMP VSS VSS VDDD VDDD comp_in sky130_fd_sc_hd__buf_2
xin_refine REFINE VSS VSS VDDD VDDD refine_in sky130_fd_sc_hd__buf_2
ain [clk_in pd_in comp_in refine_in] [d_clk d_pd d_comp d_refine] to_logic
actl [d_clk d_pd d_comp d_refine] [d_sample d_sample_top d_comp_clk d_done d_hi8 d_hi7 d_hi6 d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0 d_lo8 d_lo7 d_lo6 d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0 d_hit d_lot d_data11 d_data10 d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0] control
aout [d_sample d_sample_top d_comp_clk d_done d_hi8 d_hi7 d_hi6 d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0 d_lo8 d_lo7 d_lo6 d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0 d_hit d_lot d_data11 d_data10 d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0]
+ [l_sample l_sample_top l_comp_clk DONE l_hi8 l_hi7 l_hi6 l_hi5 l_hi4 l_hi3 l_hi2 l_hi1 l_hi0 l_lo8 l_lo7 l_lo6 l_lo5 l_lo4 l_lo3 l_lo2 l_lo1 l_lo0 l_hit l_lot DATA11 DATA10 DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0] to_circuit

* kit buffers from the controller to the circuit
* data and done leave through the bridges, which model the controller's own output drivers
xout_sample l_sample VSS VSS VDDD VDDD SAMPLE sky130_fd_sc_hd__buf_4
xout_sample_top l_sample_top VSS VSS VDDD VDDD SAMPLE_TOP sky130_fd_sc_hd__buf_2
xout_comp_clk l_comp_clk VSS VSS VDDD VDDD COMP_CLK sky130_fd_sc_hd__buf_4
xout_hi8 l_hi8 VSS VSS VDDD VDDD HI8 sky130_fd_sc_hd__buf_2
xout_hi7 l_hi7 VSS VSS VDDD VDDD HI7 sky130_fd_sc_hd__buf_2
xout_hi6 l_hi6 VSS VSS VDDD VDDD HI6 sky130_fd_sc_hd__buf_2
xout_hi5 l_hi5 VSS VSS VDDD VDDD HI5 sky130_fd_sc_hd__buf_2
xout_hi4 l_hi4 VSS VSS VDDD VDDD HI4 sky130_fd_sc_hd__buf_2
xout_hi3 l_hi3 VSS VSS VDDD VDDD HI3 sky130_fd_sc_hd__buf_2
xout_hi2 l_hi2 VSS VSS VDDD VDDD HI2 sky130_fd_sc_hd__buf_2
xout_hi1 l_hi1 VSS VSS VDDD VDDD HI1 sky130_fd_sc_hd__buf_2
xout_hi0 l_hi0 VSS VSS VDDD VDDD HI0 sky130_fd_sc_hd__buf_2
xout_lo8 l_lo8 VSS VSS VDDD VDDD LO8 sky130_fd_sc_hd__buf_2
xout_lo7 l_lo7 VSS VSS VDDD VDDD LO7 sky130_fd_sc_hd__buf_2
xout_lo6 l_lo6 VSS VSS VDDD VDDD LO6 sky130_fd_sc_hd__buf_2
xout_lo5 l_lo5 VSS VSS VDDD VDDD LO5 sky130_fd_sc_hd__buf_2
xout_lo4 l_lo4 VSS VSS VDDD VDDD LO4 sky130_fd_sc_hd__buf_2
xout_lo3 l_lo3 VSS VSS VDDD VDDD LO3 sky130_fd_sc_hd__buf_2
xout_lo2 l_lo2 VSS VSS VDDD VDDD LO2 sky130_fd_sc_hd__buf_2
xout_lo1 l_lo1 VSS VSS VDDD VDDD LO1 sky130_fd_sc_hd__buf_2
xout_lo0 l_lo0 VSS VSS VDDD VDDD LO0 sky130_fd_sc_hd__buf_2
xout_hit l_hit VSS VSS VDDD VDDD HIT sky130_fd_sc_hd__buf_2
xout_lot l_lot VSS VSS VDDD VDDD LOT sky130_fd_sc_hd__buf_2

* samplers and capacitor arrays
xsampler_p VINP SAMPLE BOOTP VDDA VSS sampler
xsampler_n VINN SAMPLE BOOTN VDDA VSS sampler
xcdac_p TOPP VINP BOOTP SAMPLE SAMPLE_TOP HI8 HI7 HI6 HI5 HI4 HI3 HI2 HI1 HI0 LO8 LO7 LO6 LO5 LO4 LO3 LO2 LO1 LO0 HIT LOT VREFP VREFN VCM VDDA VSS cdac
* the n side swaps the buses, so that one decode serves both sides. its termination stays at VCM, because
* on the swapped buses it would step against the p side's and make the half-LSB step a whole LSB.
xcdac_n TOPN VINN BOOTN SAMPLE SAMPLE_TOP LO8 LO7 LO6 LO5 LO4 LO3 LO2 LO1 LO0 HI8 HI7 HI6 HI5 HI4 HI3 HI2 HI1 HI0 VSS VSS VREFP VREFN VCM VDDA VSS cdac

* comparator and bias
* inputs crossed because the top plates move opposite to the input
xpreamp TOPN TOPP PRE_P PRE_N NBIAS VDDA VSS preamp
xlatch PRE_P PRE_N COMP_CLK COMP COMP_B VDDA VSS latch
xbias PD NBIAS VDDA VSS bias

* wire loads between blocks
* estimates until the top level is drawn, at about 0.15 fF per um of minimum-width route: 20 to 40 fF for
* the control buses that run along both cdac switch rows (about 130 um each), 4 to 10 fF between neighbours
cw_bootp BOOTP VSS 8f
cw_bootn BOOTN VSS 8f
cw_topp TOPP VSS 6f
cw_topn TOPN VSS 6f
cw_pre_p PRE_P VSS 4f
cw_pre_n PRE_N VSS 4f
cw_comp COMP VSS 6f
cw_comp_b COMP_B VSS 6f
cw_comp_clk COMP_CLK VSS 10f
cw_sample SAMPLE VSS 40f
cw_sample_top SAMPLE_TOP VSS 30f
cw_nbias NBIAS VSS 10f
cw_hi8 HI8 VSS 20f
cw_hi7 HI7 VSS 20f
cw_hi6 HI6 VSS 20f
cw_hi5 HI5 VSS 20f
cw_hi4 HI4 VSS 20f
cw_hi3 HI3 VSS 20f
cw_hi2 HI2 VSS 20f
cw_hi1 HI1 VSS 20f
cw_hi0 HI0 VSS 20f
cw_lo8 LO8 VSS 20f
cw_lo7 LO7 VSS 20f
cw_lo6 LO6 VSS 20f
cw_lo5 LO5 VSS 20f
cw_lo4 LO4 VSS 20f
cw_lo3 LO3 VSS 20f
cw_lo2 LO2 VSS 20f
cw_lo1 LO1 VSS 20f
cw_lo0 LO0 VSS 20f
cw_hit HIT VSS 20f
cw_lot LOT VSS 20f
.ends tavac
