* Syltune cells
.include syltune_core.spice
.include syltune_gsbank.spice
.include syltune_dbank.spice
.include syltune_bias.spice
.include syltune_blank.spice
.include syltune_lna.spice
