# DOM_OR4 with the tallest pull-down network that the row holds, 1.785 um, for the layout sweep.
cell: DOM_OR4
sites: 9
devices:
  MPRE: {w: 0.6, l: 0.13}
  MFOOT: {w: 1.785, l: 0.13}
  PDN: {w: 1.785, l: 0.13}
  MKN: {w: 0.15, l: 0.13}
  MINVP: {w: 2.4, l: 0.15}
  MINVN: {w: 1.0, l: 0.13}
keeper:
  MKP1: {w: 0.15, l: 0.13}
  MKP2: {w: 0.15, l: 0.145}
