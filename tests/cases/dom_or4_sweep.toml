# Layout sweep of DOM_OR4: each case of tests/cases/dom_or4_*.yaml that names its width in sites, drawn under its
# own name and checked between taps by the kit's DRC.
kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["TAP", "DOM_OR4_CORNER_LOW", "DOM_OR4_CORNER_HIGH", "DOM_OR4_WIDEST_INVERTER", "DOM_OR4_SPECIAL_WIDE",
         "DOM_OR4_TALLEST_NETWORK"]
layout = "build/gds/{cell}.gds"
schematic = "build/views/{cell}/{cell}.cdl"
lef = ["build/views/{cell}/{cell}.lef", "lef/blade_site.lef"]
tap = "TAP"
