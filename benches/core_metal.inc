* made by layout/zander_core.py from the drawn VDDO and VOUT metal of zander_core
.param r_vddo_metal=0.0718 r_vout_metal=0.1179
