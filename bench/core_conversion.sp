* farlow-mixer conversion gain with the drawn mixer core
* ==============================================================================
* core_conversion.sp  conversion bench around the extracted core
* ==============================================================================

* Only mixer_core is a listed cell here, so the levels above come in as files
* (the leaves with their .subckt lines restored by make subckts).
.include ../spice/farlow_mixer.spice
.include ../build/subckt/bias_gen.spice
.include ../build/subckt/cm_loop.spice
.include ../build/subckt/gate_coupler.spice
.include ../build/subckt/lo_buffer.spice
.include ../build/cells/mixer_core.spice
.include conversion.sp
.end
