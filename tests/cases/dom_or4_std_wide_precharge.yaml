# DOM_OR4_STD with the tallest pull-down network, one MINVP finger and MPRE wider than it, for the layout sweep.
cell: DOM_OR4_STD
sites: 9
devices:
  MPRE: {w: 1.0, l: 0.18}
  MFOOT: {w: 1.785, l: 0.13}
  PDN: {w: 1.785, l: 0.13}
  MKN: {w: 0.15, l: 0.13}
  MINVP: {w: 0.93, l: 0.18}
  MINVN: {w: 0.5, l: 0.13}
keeper:
  MKP: {w: 0.15, l: 0.5}
