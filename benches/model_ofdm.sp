zander model ofdm: the transistors on a fixed segment of the model's OFDM envelope, EN high from the start, PA active load
.include model_header.spice
.include model_netlist.spice
.include ../cells/zander.spice
.param en0={vdd} t_en=1n
.include fixture.inc
.include trim_code.inc

* lead-in and segment of the envelope, written by the model bench into its run folder
.include model_ofdm_source.inc

VKELVIN VFB VOUT 0
RL VOUT 0 200
CL VOUT 0 20p
.tran 2.5n {t_ofdm}

.control
set num_threads=1
save v(vout)
run
wrdata model_ofdm.txt v(vout)
echo model_ofdm_done = 1
.endc
.end
