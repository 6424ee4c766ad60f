* farlow-mixer conversion gain with the drawn mixer core
* ==============================================================================
* core_conversion.sp  conversion bench around the extracted core
* ==============================================================================

* Only mixer_core is a listed cell here, so the levels above come in as files.
.include ../spice/farlow_mixer.spice
.include ../build/cells/bias_gen.spice
.include ../build/cells/cm_loop.spice
.include ../build/cells/gate_coupler.spice
.include ../build/cells/lo_buffer.spice
.include ../build/cells/mixer_core.spice
.include conversion.sp
.end
