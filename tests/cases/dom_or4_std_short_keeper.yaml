# DOM_OR4_STD at the smallest corner of the DOM_OR4 size range, with a standard keeper of 0.15 um, for the layout sweep.
cell: DOM_OR4_STD
sites: 9
devices:
  MPRE: {w: 0.4, l: 0.13}
  MFOOT: {w: 0.8, l: 0.13}
  PDN: {w: 0.8, l: 0.13}
  MKN: {w: 0.15, l: 0.13}
  MINVP: {w: 0.93, l: 0.13}
  MINVN: {w: 1.0, l: 0.13}
keeper:
  MKP: {w: 0.15, l: 0.15}
