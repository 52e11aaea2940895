* HAKRA: capacitive-feedback gain stage, gain 8
.subckt hakra vdd vss vinp vinn outp outn ibias
xcore vdd vss sump sumn outp outn outp outn vcmref vbp vbpc vbn0 vbnc ibias vfref icmfb hakra_core
xbias vdd vss ibias vbp vbpc vbn0 vbnc vfref icmfb ipr hakra_bias
xcmref vdd vss vcmref hakra_cmref
xfbnet vinp vinn sump sumn outp outn vdd vss ipr rstb hakra_fbnet
xpor vdd vss rst rstb hakra_por
.ends hakra
