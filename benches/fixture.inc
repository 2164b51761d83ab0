* supplies, enable and the envelope DAC around the macro, with the drawn VDD, VDDO, VOUT and VSS
* metal of the core and of the macro's top level as series resistors (the extraction holds
* capacitance only)
.include core_metal.inc
.include macro_metal.inc

* KLU solves the extracted blocks about twice as fast as the default solver; the noise bench
* switches back, because KLU breaks .noise
.option klu

VDD VDDS 0 {vdd}
RMDD VDDS VDD {r_vdd_macro}
VDDO VDDOS 0 {vdd}
RMDDO VDDOS VDDO {r_vddo_metal+r_vddo_macro}
VENS ENS 0 PWL(0 {en0} {t_en} {en0} {t_en+1n} {vdd})
REN ENS EN 100

* envelope DAC: ideal source, 1 kOhm in series, 0.5 pF at the pin
RSRC VINS VIN 1k
CSRC VIN 0 0.5p

XDUT VDD VDDO VSSM EN VIN VFB VOUTM TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL IREF CMP zander
RMOUT VOUTM VOUT {r_vout_metal+r_vout_macro}
RMSS VSSM 0 {r_vss_metal+r_vss_macro}
CCMP CMP 0 50f
