* FIGDUO controller in the loop
* Set before including: t_reset, t_en, t_shm, t_fm (s) and edge (s).

* Drive the controller inputs
* The clock rises at 3 ns and every 25 ns after, so en is taken at the first edge.
vclk clk 0 pulse(0 {vdd} 3n {edge} {edge} {12.5n - edge} 25n)
vrst rst_n 0 pwl(0 0 {t_reset} 0 {t_reset + edge} {vdd})
ven en 0 pwl(0 0 {t_en} 0 {t_en + edge} {vdd})
vmode mode_fm 0 pwl(0 {vdd} {t_shm} {vdd} {t_shm + edge} 0 {t_fm} 0 {t_fm + edge} {vdd})
aadc [clk rst_n en mode_fm] [clk_d rst_n_d en_d mode_fm_d] input_bridge
.model input_bridge adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p

* Run the controller
* The deck's control block compiles figduo_ctrl_cosim.vvp into the run folder.
actrl [clk_d rst_n_d en_d mode_fm_d] [bias_en_d shm_en_d fm_en_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["figduo_ctrl_cosim.vvp"]

* Buffer the controller outputs
adac [bias_en_d shm_en_d fm_en_d] [bias_en_c shm_en_c fm_en_c] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
xbufbias bias_en_c bias_en vdd 0 output_cell
xbufshm shm_en_c shm_en vdd 0 output_cell
xbuffm fm_en_c fm_en vdd 0 output_cell

* Two inverters sized as a 2x standard-cell buffer
.subckt output_cell in out vdd vss
xn1 mid in vss vss sg13_lv_nmos w=0.64u l=0.13u
xp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2 out mid vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2
xp2 out mid vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
.ends output_cell
