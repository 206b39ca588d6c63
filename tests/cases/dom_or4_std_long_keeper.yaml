# DOM_OR4_STD with the tallest pull-down network, MINVP at 3.0/0.18 um and a standard keeper of 0.5 um, for the
# layout sweep. The keeper's length takes the cell to ten sites.
cell: DOM_OR4_STD
sites: 10
devices:
  MPRE: {w: 0.6, l: 0.13}
  MFOOT: {w: 1.785, l: 0.13}
  PDN: {w: 1.785, l: 0.13}
  MKN: {w: 0.15, l: 0.13}
  MINVP: {w: 3.0, l: 0.18}
  MINVN: {w: 1.0, l: 0.13}
keeper:
  MKP: {w: 0.15, l: 0.5}
