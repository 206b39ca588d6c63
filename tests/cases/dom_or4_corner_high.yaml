# Largest general-form corner of the DOM_OR4 size range with MINVP at 2.4 um, for the layout sweep.
cell: DOM_OR4
sites: 9
devices:
  MPRE: {w: 1.0, l: 0.18}
  MFOOT: {w: 1.05, l: 0.13}
  PDN: {w: 1.05, l: 0.13}
  MKN: {w: 0.15, l: 0.13}
  MINVP: {w: 2.4, l: 0.18}
  MINVN: {w: 0.5, l: 0.13}
keeper:
  MKP1: {w: 0.15, l: 0.13}
  MKP2: {w: 0.15, l: 0.3}
