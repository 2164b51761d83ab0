zander model track: the transistors on the model's sine, from sleep, EN at 0.2 us, sine from 2 us, PA active load
.include model_header.spice
.include model_netlist.spice
.include ../cells/zander.spice
.param en0=0 t_en=0.2u t_sine=2u t_start=4u t_keep=4u pa0=1 t_pa=1n
.include fixture.inc
.include trim_code.inc

.control
set num_threads=1
.endc

.include sine_thd.inc
.end
