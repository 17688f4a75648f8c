* made-up kit for the model-name lookup
.lib tt
.param mismatch_factor=1
.include "models_nokit.spice"
.endl tt

.lib no_mosfets
.include "resistors_nokit.spice"
.endl no_mosfets

.lib missing_file
.include "no_such_models.spice"
.endl missing_file

.lib garbled_file
.include "garbled_nokit.spice"
.endl garbled_file

.lib bins
.include "bins_nokit.spice"
.endl bins
