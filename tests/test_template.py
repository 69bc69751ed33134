import dataclasses

import klayout.db as db
import pytest

from kuplace import template, template_sg13g2
from kuplace.template import KitFiles, TemplateError, read_template


def test_committed_template_matches_kit():
    text = read_template(KitFiles.under(template.PDK_ROOT))
    assert template.OUT.read_text() == text
    assert template_sg13g2.ROW_HEIGHT == 3.78
    assert template_sg13g2.VDD_RAIL == (3.56, 4.0)
    assert template_sg13g2.NMOS_BAND == (0.59, 1.33)
    assert template_sg13g2.GATE_PITCH == 0.51
    assert template_sg13g2.LAYERS["prBoundary"] == (189, 4)
    assert (template_sg13g2.TRACK_OFFSET_X, template_sg13g2.TRACK_OFFSET_Y) == (0.0, 0.0)


def test_missing_kit(tmp_path):
    with pytest.raises(TemplateError, match="nokit.*kit not found"):
        KitFiles.under(tmp_path / "nokit")
    assert template.main(["--read", "--pdk-root", str(tmp_path / "nokit")]) == 1


def test_gds_without_fill_cell(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("sg13g2_inv_1")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, -220, 1440, 220))
    gds = tmp_path / "cells.gds"
    layout.write(str(gds))

    files = dataclasses.replace(KitFiles.under(template.PDK_ROOT), gds=gds)
    with pytest.raises(TemplateError, match="cells.gds: no cell sg13g2_fill_2"):
        read_template(files)
