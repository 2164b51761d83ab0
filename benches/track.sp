zander track: from sleep, EN rises, then the 1 MHz sine into the PA active load
.param en0=0 t_en=0.2u t_sine=2u t_start=4u t_keep=4u pa0=1 t_pa=1n
.include zander_cells.inc
.include fixture.inc
.include trim_code.inc
.include sine_thd.inc
.end
