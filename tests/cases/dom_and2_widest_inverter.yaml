# DOM_AND2 with MINVP at 3.0 um over a 1.0 um stack, where Y runs above the strip and MKN moves right of MPRE,
# for the layout sweep.
cell: DOM_AND2
sites: 10
devices:
  MPRE: {w: 0.6, l: 0.18}
  MFOOT: {w: 1.0, l: 0.13}
  PDN: {w: 1.0, l: 0.13}
  MKN: {w: 0.15, l: 0.13}
  MINVP: {w: 3.0, l: 0.15}
  MINVN: {w: 0.5, l: 0.13}
keeper:
  MKP1: {w: 0.15, l: 0.13}
  MKP2: {w: 0.15, l: 0.3}
