* cowrie_decoder in Icarus through d_cosim, clocked at 256 MHz
* reset held low for the first 12 us, while the loop goes from its operating point into the limit
* cycle; the decoder's first tick comes on the first clock after the release. In 40 to 60 us runs
* of the channel deck on the extracted core of commit bd9e89c (tt_1v20_27c at +240 mV; ss_1v14_0c,
* ss_1v14_85c and ff_1v26_85c at -240 mV; ss_1v14_0c and ff_1v26_85c at +240 mV), the first rising
* edge came by 9.8 us (ss_1v14_0c, -240 mV), and from the second period on each period's duty lay
* within 5e-5 of the mean of the periods after 30 us, which themselves scatter by up to 1.2e-5
* (one count of a 125 us window at 256 MHz is 3.1e-5 of duty).
vreset reset_source 0 pwl(0 0 12u 0 12.0002u {vdd})
rreset reset_source rst_n 1k
creset rst_n 0 5f

* the clock stays digital, so its edges add no analog time points
aclock 0 clk clock_256m
.model clock_256m d_osc cntl_array=[-1 1] freq_array=[256e6 256e6] duty_cycle=0.5 init_phase=0
+ rise_delay=50p fall_delay=50p

* one threshold at mid-supply, so no unknown level reaches the synchronizer
abridge [mod rst_n] [mod_logic rst_n_logic] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* the monitor around the decoder writes every code with its time to decoder_codes.txt. ngspice
* lowercases this string, quotes and all, so it names the executable in the run folder, where the
* runner links it (benches/segments.py); a full path with a capital letter in it was not found,
* and d_cosim then waited for ever with 0 s of CPU time.
adecoder [clk rst_n_logic mod_logic] [idle] decoder
.model decoder d_cosim simulation="ivlng" sim_args=["cowrie_decoder_monitor.vvp"]
+ delay=100p queue_size=4096
