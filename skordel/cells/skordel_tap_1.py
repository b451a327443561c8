"""Well and substrate tie, one site, the row-end cell."""

from .. import template as tpl
from ..layout import Cell
from ..template import rules

LEF_CLASS = "CORE WELLTAP"


def build():
    cell = Cell("skordel_tap_1", 1)
    cell.frame()
    x = tpl.metal2_track(0)
    c = rules.cont / 2
    pitch = rules.cont + rules.cont_space
    grow = rules.psd_tap_enclosure

    # Substrate column the full width of the site, so that abutted taps merge.
    top = round(tpl.nmos_top - grow, 3)
    cell.rect("Activ", 0, 0, cell.width, top)
    cell.rect("pSD", -grow, 0, cell.width + grow, top + grow)
    y = pitch
    last = 0
    while y + c + rules.cont_activ_enclosure <= top + 1e-9:
        cell.contact(x, round(y, 3))
        last = y
        y += pitch
    cell.rect("Metal1", x - c, 0, x + c, last + c + rules.cont_metal_enclosure[1])
    return cell
