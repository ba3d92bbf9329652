* tt
.param MC_MM_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.option seed=1
.temp 27
.param vdd=1.8
