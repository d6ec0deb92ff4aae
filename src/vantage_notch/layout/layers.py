# Numbers are those of the sky130A layer properties for KLayout, whose entries
# are named LAYER.PURPOSE - GDS/DATATYPE. The third field names that entry, and
# a test compares every row with the table installed under $PDK_ROOT.
LAYERS = {
    "nwell": (64, 20, "nwell.drawing"),
    "dnwell": (64, 18, "dnwell.drawing"),
    "diff": (65, 20, "diff.drawing"),
    "tap": (65, 44, "tap.drawing"),
    "psdm": (94, 20, "psdm.drawing"),
    "nsdm": (93, 44, "nsdm.drawing"),
    "poly": (66, 20, "poly.drawing"),
    "npc": (95, 20, "npc.drawing"),
    "licon1": (66, 44, "licon1.drawing"),
    "li1": (67, 20, "li1.drawing"),
    "mcon": (67, 44, "mcon.drawing"),
    "met1": (68, 20, "met1.drawing"),
    "via": (68, 44, "via.drawing"),
    "met2": (69, 20, "met2.drawing"),
    "via2": (69, 44, "via2.drawing"),
    "met3": (70, 20, "met3.drawing"),
    "via3": (70, 44, "via3.drawing"),
    "met4": (71, 20, "met4.drawing"),
    "capm": (89, 44, "capm.drawing"),
    "rpm": (86, 20, "rpm.drawing"),
    "urpm": (79, 20, "urpm"),
    "poly_res": (66, 13, "poly.res"),
    "prbndry": (235, 4, "prBoundary.boundary"),
    # labels and pins
    "li1_label": (67, 5, "li1.label"),
    "met1_label": (68, 5, "met1.label"),
    "met2_label": (69, 5, "met2.label"),
    "met3_label": (70, 5, "met3.label"),
    "met4_label": (71, 5, "met4.label"),
    "met1_pin": (68, 16, "met1.pin"),
    "met2_pin": (69, 16, "met2.pin"),
    "met3_pin": (70, 16, "met3.pin"),
    "met4_pin": (71, 16, "met4.pin"),
}


def layer(name):
    """GDS layer and datatype of a project layer name."""
    try:
        number, datatype, _ = LAYERS[name]
    except KeyError:
        raise KeyError(f"no layer '{name}' in the project layer map") from None
    return number, datatype


def gds(name):
    """Keyword arguments for a gdstk shape on this layer."""
    number, datatype = layer(name)
    return {"layer": number, "datatype": datatype}


def label_layer(metal):
    """Label layer of a metal."""
    return layer(f"{metal}_label")
