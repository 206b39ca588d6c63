# Layout sweep of the domino cells: each case of tests/cases/dom_*.yaml that names its width in sites, drawn under
# its own name, checked between taps by the kit's DRC and matched against its schematic.
kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["TAP", "DOM_OR4_CORNER_LOW", "DOM_OR4_CORNER_HIGH", "DOM_OR4_WIDEST_INVERTER", "DOM_OR4_SPECIAL_WIDE",
         "DOM_OR4_TALLEST_NETWORK", "DOM_AND2_CORNER_LOW", "DOM_AND2_CORNER_HIGH", "DOM_AND2_WIDEST_INVERTER",
         "DOM_AND2_SPECIAL_WIDE", "DOM_OR4_STD_SHORT_KEEPER", "DOM_OR4_STD_LONG_KEEPER", "DOM_OR4_WIDE_PRECHARGE",
         "DOM_OR4_STD_WIDE_PRECHARGE"]
layout = "build/views/{cell}/{cell}.gds"
schematic = "build/views/{cell}/{cell}.cdl"
lef = ["build/views/{cell}/{cell}.lef", "lef/blade_site.lef"]
tap = "TAP"
