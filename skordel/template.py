"""Skordel cell template for SG13G2: every number that the cells share."""

from c4m.flexcell.activecolumnscell import _ActiveColumnsCanvas
from c4m.pdk.ihpsg13g2 import tech, gds_layers, textgds_layers, StdCellFactory, stdcellcanvas as canvas
from pdkmaster.design.library import RoutingGaugeLibrary
from pdkmaster.technology import primitive as prm

primitives = tech.primitives


def _spacing(first, second):
    for rule in primitives.__iter_type__(prm.Spacing):
        names1 = {item.name for item in rule.primitives1}
        names2 = {item.name for item in rule.primitives2}
        if (first in names1 and second in names2) or (first in names2 and second in names1):
            return rule.min_space
    raise KeyError(f"no spacing rule between {first} and {second}")


# kit rules, from the technology object
class Rules:
    grid = tech.grid

    activ_width = primitives["Activ"].min_width
    activ_space = primitives["Activ"].min_space
    activ_area = primitives["Activ"].min_area

    poly_width = primitives["GatPoly"].min_width
    poly_space = primitives["GatPoly"].min_space
    poly_area = primitives["GatPoly"].min_area

    gate_length = primitives["lvmosgate"].computed.min_l
    gate_extension = primitives["lvmosgate"].min_polyactive_extension
    sd_width = primitives["lvmosgate"].min_sd_width
    contact_gate_space = primitives["lvmosgate"].min_contactgate_space
    poly_activ_space = _spacing("GatPoly", "Activ")

    cont = primitives["Cont"].width
    cont_space = primitives["Cont"].min_space
    cont_activ_enclosure = primitives["Cont"].min_bottom_enclosure[0].max()
    cont_poly_enclosure = primitives["Cont"].min_bottom_enclosure[1].max()
    cont_metal_enclosure = primitives["Cont"].min_top_enclosure[0].spec
    polycont_activ_space = _spacing("Cont", "Activ")

    metal1_width = primitives["Metal1"].min_width
    metal1_space = primitives["Metal1"].min_space
    metal1_area = primitives["Metal1"].min_area
    metal2_width = primitives["Metal2"].min_width
    metal2_space = primitives["Metal2"].min_space
    metal2_area = primitives["Metal2"].min_area

    via1 = primitives["Via1"].width
    via1_space = primitives["Via1"].min_space
    via1_metal1_enclosure = primitives["Via1"].min_bottom_enclosure[0].spec
    via1_metal2_enclosure = primitives["Via1"].min_top_enclosure[0].spec

    well_width = primitives["NWell"].min_width
    well_space = primitives["NWell"].min_space
    well_activ_enclosure = primitives["Activ"].min_well_enclosure[0].max()
    well_activ_space = primitives["Activ"].min_substrate_enclosure.max()
    well_ptap_space = _spacing("NWell", "Activ")

    psd_width = primitives["pSD"].min_width
    psd_space = primitives["pSD"].min_space
    psd_area = primitives["pSD"].min_area
    psd_activ_enclosure = primitives["Activ"].min_implant_enclosure[0].max()
    psd_activ_space = _spacing("Activ", "pSD")
    psd_pgate_enclosure = primitives["sg13g2_lv_pmos"].min_gateimplant_enclosure[0].max()
    psd_ngate_space = _spacing("gate:mosfet:sg13g2_lv_nmos", "pSD")

    # rules of the kit's deck that PDKMaster does not carry
    psd_tap_enclosure = 0.03    # pSD.c1, P+Activ in PWell
    psd_ntap_space = 0.03       # pSD.d1, N+Activ in NWell
    well_ntap_enclosure = 0.24  # NW.e
    tie_reach = 6.0             # LU.d, LU.d1: tie Activ beyond its last Cont


rules = Rules()


def layer(name):
    """GDS (layer, datatype) of a kit layer, or of its text with '.text'."""
    if name.endswith(".text"):
        return textgds_layers[name[:-5] + ".pin"]
    return gds_layers[name]


# dimensions the flexcell canvas derives from the kit rules
# Flexcell keeps these on private attributes, so requirements.txt pins its version and
# tests/test_template.py holds the numbers. Its cell height, rails and well edge are not ours.
column_canvas = _ActiveColumnsCanvas(fab=StdCellFactory(lib=RoutingGaugeLibrary(
    name="skordel_canvas", tech=tech, routinggauge=canvas.routinggauge)))
tap_width = round(column_canvas._actcont_width, 3)
nmos_well_space = round(column_canvas._min_nact_nwell_space, 3)
pmos_well_enclosure = round(column_canvas._min_pact_nwell_enclosure, 3)
psd_pmos_enclosure = tuple(round(value, 3) for value in canvas._min_psd_enc.spec)
metal1_landing_width = round(canvas._pin_width, 3)


# template
site = "skordel_site"
site_width = 0.48
height = 5.04
tracks = 12
track_pitch = height / tracks
metal1_track_offset = 0.21
metal2_track_offset = 0.24
metal2_pitch = site_width

rail_width = 0.44
well_bottom = 2.52
well_overhang_top = 0.39
well_overhang_side = 0.24
psd_bottom = well_bottom
psd_side_overhang = 0.0

# Diffusion stays this far from a side edge: a full-width substrate tie (the tap cell) may abut there
nmos_side_margin = rules.activ_space
ngate_side_margin = round(rules.psd_tap_enclosure + rules.psd_ngate_space, 3)
pmos_side_margin = psd_pmos_enclosure[0]

# device bands
nmos_bottom = round(tap_width / 2 + rules.psd_tap_enclosure + rules.psd_ngate_space, 3)
nmos_top = round(well_bottom - nmos_well_space, 3)
pmos_bottom = round(well_bottom + pmos_well_enclosure, 3)
ntap_bottom = height - tap_width / 2
psd_top = round(ntap_bottom - rules.psd_ntap_space, 3)
pmos_top = round(psd_top - psd_pmos_enclosure[1], 3)

# pin rule: a Via1 on each of two Metal2 tracks
pin_tracks = 2
pin_bar_height = metal1_landing_width
pin_via_end = round(rules.via1 / 2 + rules.via1_metal1_enclosure[1], 3)

# pair separation, drain to drain
pair_spacing = 2.0


def metal1_track(index):
    return round(metal1_track_offset + track_pitch * index, 3)


def metal2_track(index):
    return round(metal2_track_offset + metal2_pitch * index, 3)


def width(sites):
    return round(sites * site_width, 3)


def size_error(cell_width, cell_height):
    """Why a cell of this width and height (um) is off the template, or None."""
    if abs(cell_height - height) > 1e-6:
        return f"height {cell_height:g} um is not the template's {height:g} um"
    sites = cell_width / site_width
    if cell_width <= 0 or abs(sites - round(sites)) > 1e-6:
        return f"width {cell_width:g} um is not a whole number of {site_width:g} um sites"
    return None
