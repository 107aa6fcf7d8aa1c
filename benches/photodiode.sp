* Photodiode bench model
* The photocurrent is 1 uA for each volt on drive, so a bench sets its signal as a voltage source.
.subckt photodiode cathode anode drive
Gphoto cathode junction drive 0 1u
Idark cathode junction 10n
Cjunction cathode junction 150f
Rseries junction anode 10
.ends photodiode
