trim_search in d_cosim, smoke test with a sleep during the search

.param vdd=1.8

* SUPPLY AND INPUTS
* rst_n is released in the low half before the rising edge at 30 ns. Sleep is
* seen at the edges at 110 ns and 130 ns, so the search restarts code 0 at 190 ns.
* replica_q is high at the second read of every code from code 3, so the search
* settles at code 4.
Vsupply supply 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 10n 150p 150p 9.85n 20n)
Vrst rst_src 0 PWL(0 0 25n 0 25.15n {vdd})
Vsleep sleep_src 0 PWL(0 0 95n 0 95.15n {vdd} 135n {vdd} 135.15n 0)
Vreplica replica_src 0 PULSE(0 {vdd} 495n 150p 150p 30n 80n)

Rclk clk_src clk 1k
Rrst rst_src rst_n 1k
Rsleep sleep_src sleep 1k
Rtrim_en supply trim_en 1k
Rreplica replica_src replica_q 1k
XCclk clk 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCrst rst_n 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCsleep sleep 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCreplica replica_q 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* SEARCH LOGIC
* The input bridge has one threshold. A band between in_low and in_high gives
* an unknown state on every edge, and Verilog takes 0-x-1 as two rising edges.
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=120p t_fall=120p
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trim_search.vvp"] delay=300p

Ain [clk rst_n sleep trim_en replica_q] [clk_d rst_n_d sleep_d trim_en_d replica_q_d] to_logic
Asearch [clk_d rst_n_d sleep_d trim_en_d replica_q_d]
+ [code2_d code1_d code0_d busy_d done_d fail_d trim_we_d
+  addr3_d addr2_d addr1_d addr0_d replica_din_d replica_preset_d] trim_logic
Aout [code2_d code1_d code0_d busy_d done_d fail_d trim_we_d replica_din_d replica_preset_d]
+ [code2 code1 code0 busy done fail trim_we replica_din replica_preset] to_analog

* Loads of the decoder, generator and replica column inputs
XCcode2 code2 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCcode1 code1 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCcode0 code0 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCbusy busy 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCdone done 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCfail fail 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCwe trim_we 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCdin replica_din 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCpreset replica_preset 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
set num_threads=1
save clk sleep replica_q code2 code1 code0 busy done fail trim_we replica_din replica_preset supply
tran 20p 700n

let half = v(supply)[0] / 2
let code = 4 * v(code2) + 2 * v(code1) + v(code0)
let level2 = 3 * half
let level3 = 5 * half
let level4 = 7 * half
meas tran t_code1 when code=$&half rise=1
meas tran t_code2 when code=$&level2 rise=1
meas tran t_code3 when code=$&level3 rise=1
meas tran t_code4 when code=$&level4 rise=1
meas tran t_done when v(done)=$&half rise=1
meas tran t_busy_end when v(busy)=$&half fall=1
meas tran t_first_write when v(trim_we)=$&half rise=1
meas tran t_wake_write when v(trim_we)=$&half rise=2
meas tran code_end find code at=690n
meas tran fail_end find v(fail) at=690n

let trim_code = floor(code_end / (2 * half) + 0.5)
let trim_fail = floor(fail_end / (2 * half) + 0.5)
let trim_done_ns = t_done * 1e9
let first_write_ns = t_first_write * 1e9
let wake_write_ns = t_wake_write * 1e9
let trim_cycles = floor((t_done - 30n) / 20n) + 2
let code_steps_ns = (t_code4 - t_code1) * 1e9
print trim_code trim_fail trim_done_ns trim_cycles first_write_ns wake_write_ns code_steps_ns
.endc
.end
