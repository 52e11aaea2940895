"""Lines that every generated bench of the whole stage shares: the source at the common mode and the loads."""

SOURCE_AND_LOADS = [
    "* source at the common mode, 500 ohm per side",
    ".param vcm={0.614*vdd}",
    "vsp sp 0 {vcm}",
    "vsn sn 0 {vcm}",
    "rsp sp vinp 500",
    "rsn sn vinn 500",
    "",
    "* loads",
    "cl1 outp 0 2p",
    "cl2 outn 0 2p",
    "",
]
