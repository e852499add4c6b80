import pytest

from wevolt.tables import Group, LibertyError, read_library, table_values, template_index

SMALL = r'''/* a library of one cell */
library (small) {
  time_unit : "1ns" ;
  nom_voltage : 1.2 ;
  capacitive_load_unit (1, ff) ;
  voltage_map (VDD, 1.2) ;
  voltage_map (VSS, 0) ;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition ;
    index_1 ("0.1, 0.2") ;
    index_2 ("5, \
10") ;
  }
  cell (small_inv) {
    area : 17.7408 ;
    pin (A) {
      direction : input ;
      capacitance : 5.3074 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        cell_rise (delay_template) {
          values ( \
            "0.029282, 0.041655", \
            "0.056424, 0.069432" ) ;
        }
      }
    }
  }
}
'''


def read(text):
    return read_library(text, "small.lib")


def timing_of(library):
    (cell,) = library.find("cell", "small_inv")
    (output,) = cell.find("pin", "Y")
    (timing,) = output.find("timing")
    return timing


def test_small_library_is_read():
    library = read(SMALL)
    assert (library.kind, library.arguments) == ("library", ["small"])
    assert library.attributes == {
        "time_unit": "1ns", "nom_voltage": "1.2", "capacitive_load_unit": [["1", "ff"]],
        "voltage_map": [["VDD", "1.2"], ["VSS", "0"]],
    }
    assert [(group.kind, group.arguments) for group in library.groups] == [
        ("lu_table_template", ["delay_template"]), ("cell", ["small_inv"])]
    (cell,) = library.find("cell", "small_inv")
    assert cell.attributes == {"area": "17.7408"}
    assert [group.arguments for group in cell.find("pin")] == [["A"], ["Y"]]
    assert cell.find("pin", "A")[0].attributes == {"direction": "input", "capacitance": "5.3074"}
    assert cell.find("pin", "Y")[0].attributes == {"direction": "output", "function": "!A"}
    assert cell.find("pin", "Z") == []


def test_nested_table_is_read():
    timing = timing_of(read(SMALL))
    assert timing.arguments == []
    assert timing.attributes == {"related_pin": "A"}
    (table,) = timing.find("cell_rise", "delay_template")
    assert table == Group("cell_rise", ["delay_template"], {"values": [["0.029282, 0.041655", "0.056424, 0.069432"]]})
    assert table_values(table, "small.lib") == [[0.029282, 0.041655], [0.056424, 0.069432]]


def test_line_continued_inside_a_string():
    assert template_index(read(SMALL), "delay_template", "small.lib") == [[0.1, 0.2], [5, 10]]


def test_comments_and_spacing_change_nothing():
    packed = SMALL.replace("\n  ", "\n").replace(" ;", ";").replace(" (", "(")
    text = packed.replace("area", "/* outline of 37 sites */ area")
    assert read(text) == read(SMALL)


@pytest.mark.parametrize("text, message", [
    (SMALL.rstrip().removesuffix("}"), "small.lib: ends inside a group"),
    (SMALL.replace('      function : "!A" ;\n', '      function : "!A" ;\n      timing () {\n'),
     "small.lib: ends inside a group"),
    (SMALL + "cell (small_buf) {\n}\n", "goes on after the library group with 'cell'"),
    (SMALL + "}\n", "goes on after the library group with '}'"),
    ("cell (small_inv) {\n  area : 17.7408 ;\n}\n", "does not begin with a library group"),
    ("/* nothing but a comment */\n", "ends inside a group"),
    ('library (small) {\n  time_unit : "1ns ;\n}\n', r"small.lib line 2: cannot read '\"1ns ;"),
    (SMALL.replace("area : 17.7408 ;", "area 17.7408 ;"), "has '17.7408' where mark should be"),
    (SMALL.replace("area : 17.7408 ;", "area : 17.7408 }"), "has '}' where ; should be"),
], ids=["unclosed library", "unclosed timing", "cell after the library", "brace after the library",
        "no library group", "empty", "unclosed string", "attribute without colon", "attribute without semicolon"])
def test_malformed_text_refused(text, message):
    with pytest.raises(LibertyError, match=message):
        read(text)


@pytest.mark.parametrize("values", ['"0.029282, x"', '"0.029282, , 0.041655"', '"0.029282; 0.041655"', '""'],
                         ids=["word", "empty entry", "semicolon", "empty row"])
def test_table_that_is_not_numbers_refused(values):
    library = read(SMALL.replace('"0.056424, 0.069432"', values))
    (table,) = timing_of(library).find("cell_rise")
    with pytest.raises(LibertyError, match="small.lib: the cell_rise table holds no values that read as numbers"):
        table_values(table, "small.lib")


def test_table_without_values_refused():
    with pytest.raises(LibertyError, match="the cell_rise table holds no values"):
        table_values(Group("cell_rise", ["delay_template"]), "small.lib")


@pytest.mark.parametrize("entry", ["nan", "inf", "-inf"])
def test_table_entry_that_is_not_finite_refused(entry):
    library = read(SMALL.replace("0.069432", entry))
    (table,) = timing_of(library).find("cell_rise")
    with pytest.raises(LibertyError):
        table_values(table, "small.lib")


TEMPLATE = SMALL[SMALL.index("  lu_table_template"):SMALL.index("  cell (")]


@pytest.mark.parametrize("text, message", [
    (SMALL.replace(TEMPLATE, ""), "defines the template delay_template 0 times"),
    (SMALL.replace(TEMPLATE, TEMPLATE * 2), "defines the template delay_template 2 times"),
    (SMALL.replace(TEMPLATE, TEMPLATE + TEMPLATE.replace("lu_table_template", "power_lut_template")),
     "defines the template delay_template 2 times"),
    (SMALL.replace('    index_2 ("5, \\\n10") ;\n', ""), "the template delay_template has no numeric index_1 and index_2"),
    (SMALL.replace('"0.1, 0.2"', '"0.1, fast"'), "the template delay_template has no numeric index_1 and index_2"),
], ids=["missing", "twice", "twice as a power template", "without index_2", "index of words"])
def test_template_refused(text, message):
    with pytest.raises(LibertyError, match=message):
        template_index(read(text), "delay_template", "small.lib")


def test_other_template_is_not_taken():
    library = read(SMALL.replace("lu_table_template (delay_template)", "lu_table_template (energy_template)"))
    with pytest.raises(LibertyError, match="defines the template delay_template 0 times"):
        template_index(library, "delay_template", "small.lib")
    assert template_index(library, "energy_template", "small.lib") == [[0.1, 0.2], [5, 10]]
