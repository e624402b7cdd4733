* ss sample 3
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.option seed=3 reltol=1e-4
.temp -40
.param vdd=1.5
