import pytest

from scolt import template, template_doc


def test_table_has_a_row_for_every_span_and_rail():
    rows = template_doc.rows(template.load())
    t = template.load()
    assert len(rows) == len(t.spans) + len(t.rails)
    assert [row[0][0] for row in rows] == sorted(row[0][0] for row in rows)


def test_thick_oxide_row_reads_its_span():
    lines = template_doc.table(template.load())
    assert any(line.startswith("6.78 to 11.34") and "ThickGateOx" in line for line in lines)


def test_span_without_a_row_fails():
    t = template.load()
    t.spans["hv.extra_zone"] = (1.0, 2.0)
    with pytest.raises(template.TemplateError, match="extra_zone"):
        template_doc.rows(t)


def test_row_without_a_span_fails():
    t = template.load()
    del t.spans["lv.psd"]
    with pytest.raises(template.TemplateError, match="lv.psd"):
        template_doc.rows(t)
