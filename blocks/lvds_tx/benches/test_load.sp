* 50 cm of line with the package parasitics of the reference thesis, section 5.1
* outp and outn are the driver pins, rxp and rxn the receiver; each conductor is 50 ohm to ground
.subckt test_load outp outn rxp rxn
cpad_p outp 0 250f
cpad_n outn 0 250f
llead_p outp linep 1.5n
llead_n outn linen 1.5n
oline_p linep 0 rxp 0 line
oline_n linen 0 rxn 0 line
crx_p rxp 0 600f
crx_n rxn 0 600f
rterm rxp rxn 100
.model line ltra r=12 l=301n g=0 c=120p len=0.5
.ends
