* farlow-mixer conversion gain with the drawn mixer core
* ==============================================================================
* core_conversion.sp  conversion bench around the extracted core
* ==============================================================================

* Only mixer_core is a listed cell here, so the other leaves come in as files
* with their .subckt lines restored by make subckts. The top level comes in
* through rig.spice, as in every transient bench.
.include ../build/subckt/bias_gen.spice
.include ../build/subckt/cm_loop.spice
.include ../build/subckt/gate_coupler.spice
.include ../build/subckt/lo_buffer.spice
.include ../build/cells/mixer_core.spice
.include conversion.sp
.end
