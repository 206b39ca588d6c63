# Weakest series stack: its Kkeeper 0.1 target lies below the longest standard keeper's current.
cell: DOM_AND2
devices:
  MPRE: {w: 0.6, l: 0.13}
  MFOOT: {w: 0.15, l: 0.13}
  PDN: {w: 0.15, l: 0.25}
  MKN: {w: 0.15, l: 0.13}
  MINVP: {w: 1.35, l: 0.13}
  MINVN: {w: 0.5, l: 0.13}
