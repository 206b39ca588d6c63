# ROW TEMPLATE
# Every value is in database units of 1 nm.

module Blade
  DBU = 0.001

  # kit layers (layer, datatype)
  LAYERS = {
    activ: [1, 0],
    gatpoly: [5, 0],
    cont: [6, 0],
    metal1: [8, 0], metal1_pin: [8, 2], metal1_text: [8, 25],
    via1: [19, 0],
    metal2: [10, 0], metal2_pin: [10, 2], metal2_text: [10, 25],
    psd: [14, 0],
    nwell: [31, 0],
    boundary: [189, 4],
  }

  # row
  GRID = 5                      # manufacturing grid
  ROW_HEIGHT = 5040
  SITE_WIDTH = 480
  TRACK_PITCH_Y = 420           # Metal1, horizontal, y = 420 k
  TRACK_OFFSET_X = 240          # Metal2, vertical, x = 240 + 480 k
  TRACK_PITCH_X = 480
  RAIL_WIDTH = 440              # centred on the top and bottom edges

  # wells and implant, the same y in every cell
  NWELL_BOTTOM = 2940
  NWELL_TOP = ROW_HEIGHT + 390  # covers the NWell tie centred on the VDD rail (NW.e)
  PSD_BOTTOM = NWELL_BOTTOM
  PSD_TOP = 4840                # clear of the NWell tie under the VDD rail (pSD.d1, Cnt.g1)

  # ties of the TAP cell, centred on the rails
  TIE_HALF_HEIGHT = 150
  TIE_INSET = 240               # NW.e, so that a tap may end a row
  SUBSTRATE_PSD_HALF_HEIGHT = 180

  # device rules (SG13G2 Layout Rules)
  GATE_MIN_LENGTH = 130         # Gat.a
  ACTIV_MIN_WIDTH = 150         # Act.a
  ACTIV_SPACE = 210             # Act.b
  SOURCE_DRAIN_EXTENSION = 230  # Act.c
  POLY_SPACE = 180              # Gat.b
  POLY_ENDCAP = 180             # Gat.c
  POLY_TO_ACTIV = 70            # Gat.d
  CONT_SIZE = 160               # Cnt.a
  CONT_SPACE = 180              # Cnt.b
  CONT_IN_ACTIV = 70            # Cnt.c
  CONT_IN_POLY = 70             # Cnt.d
  POLY_CONT_TO_ACTIV = 140      # Cnt.e
  CONT_TO_GATE = 110            # Cnt.f
  METAL1_WIDTH = 160            # M1.a
  METAL1_SPACE = 180            # M1.b
  METAL1_ENDCAP = 50            # M1.c1
  METAL1_MIN_AREA = 90_000      # M1.d, in nm2
  METAL1_WIDE = 300             # M1.e: a wider line keeps 0.22 along a run of over 1 um
  VIA1_SIZE = 190               # V1.a
  VIA1_IN_METAL = 10            # V1.c, M2.c
  VIA1_ENDCAP = 50              # V1.c1, M2.c1
  METAL2_WIDTH = 200            # M2.a
  METAL2_SPACE = 210            # M2.b
  CONTACTED_ACTIV = CONT_SIZE + 2 * CONT_IN_ACTIV
  CONTACT_PITCH = CONT_SIZE + CONT_SPACE
  POLY_PAD = CONT_SIZE + 2 * CONT_IN_POLY
  NOTCHED_CONTACT = POLY_TO_ACTIV + CONT_IN_ACTIV   # Gat.d, Cnt.c: contact beside a gate narrower than its node

  # keep-outs from a cell's left and right edges, half the spacing to a mirrored neighbour
  ACTIV_EDGE = 180              # also pSD enclosure of P+ Activ beside a TAP, which has no pSD band (pSD.c)
  NMOS_ACTIV_EDGE = ACTIV_SPACE / 2   # Act.b; pSD.c binds P+ Activ only
  POLY_EDGE = 90
  METAL1_EDGE = 100

  # usable Metal1 band between the rails
  METAL1_LOW = RAIL_WIDTH / 2 + METAL1_SPACE
  METAL1_HIGH = ROW_HEIGHT - RAIL_WIDTH / 2 - METAL1_SPACE

  # device bands
  NMOS_GATE_LOW = SUBSTRATE_PSD_HALF_HEIGHT + 300      # pSD.j from a TAP's substrate tie
  NMOS_GATE_HIGH = NWELL_BOTTOM - 310                  # NW.d
  PMOS_GATE_LOW = NWELL_BOTTOM + 310                   # NW.c
  PMOS_GATE_HIGH = PSD_TOP - 300                       # pSD.i

  # pins: a Via1 on a track crossing, enclosed by 0.01 at its sides and 0.05 at its ends
  PIN_HALF_WIDTH = VIA1_SIZE / 2 + VIA1_IN_METAL   # V1.c
  PIN_END = VIA1_SIZE / 2 + VIA1_ENDCAP            # V1.c1

  # widths in sites of the cells drawn at one size
  SITES = { 'INV_X1' => 3, 'TAP' => 2, 'FILL1' => 1, 'FILL2' => 2, 'FILL4' => 4 }.freeze

  # INV_X1
  INV_ACTIV_LEFT = 360
  INV_INPUT_CONTACT_X = 270
  INV_INPUT_BAR_Y = NWELL_BOTTOM - 90
  INV_INPUT_PIN = [110, -490, 400, 350]            # A about its contact, over x 0.24 at y 2.52 and 2.94

  def self.track_x(index)
    TRACK_OFFSET_X + TRACK_PITCH_X * index
  end

  def self.track_y(index)
    TRACK_PITCH_Y * index
  end

  def self.snap(value, grid = GRID)
    (value.to_f / grid).round * grid
  end

  def self.nm(microns)
    snap(microns * 1000.0)
  end
end
