* trim controller RTL through d_cosim: 40 MHz clock, reset, start at t_start_trim
* The clock is a triangle: the logic sees its edges where it crosses VDD/2 at the bridge, and the
* analog solver meets two breakpoints a period instead of the four of a trapezoid, which halves
* the time of a trim run on the extracted blocks with the same code and Iq.
VCLK CLKA 0 PULSE(0 {vdd} 0 12.5n 12.5n 0 25n)
VRST RSTA 0 PWL(0 0 60n 0 61n {vdd})
VSTART STARTA 0 PWL(0 0 {t_start_trim} 0 {t_start_trim+1n} {vdd})

* in_low equals in_high, so no unknown level reaches the logic
AIN [CLKA RSTA STARTA CMP] [d_clk d_rst_n d_start d_cmp] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
ASAR [d_clk d_rst_n d_start d_cmp] [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_done] sar
.model sar d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/zander_sar.vvp"] delay=100p)
AOUT [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_cal d_done] [TS4 TS3 TS2 TS1 TS0 CALS DONE] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

* digital inputs of the macro through 100 Ohm
RTRIM4 TS4 TRIM4 100
RTRIM3 TS3 TRIM3 100
RTRIM2 TS2 TRIM2 100
RTRIM1 TS1 TRIM1 100
RTRIM0 TS0 TRIM0 100
RCAL CALS CAL 100

.include reference.inc
