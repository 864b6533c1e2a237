Unit capacitor mismatch of cap_mim_m3_1, one AC current a unit
.lib @LIBRARY@ @SECTION@
.option seed=@SEED@

* DRIVE
vdrive drive 0 dc 0 ac 1

* UNITS
* Every unit is its own instance with a 0 V source to ground, so each draws
* its own mismatch and its current reads its capacitance.
@UNITS@

.control
set num_threads=1
ac lin 1 1meg 1meg
@PRINTS@
.endc
.end
