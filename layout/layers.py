#------------------------------------------------------------------------------
# layers.py  IHP SG13G2 layer numbers for the layout scripts
#------------------------------------------------------------------------------
# Drawing layers, (layer, datatype), as in the kit's sg13g2.lyp
LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "nSD":         (7, 0),
    "nSD.block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "IND":         (27, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "MIM":         (36, 0),
    "PWell":       (46, 0),
    "PWell.block": (46, 21),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
    "Vmim":        (129, 0),
    "TopVia2":     (133, 0),
    "TopMetal2":   (134, 0),
}

# Datatypes of port shapes and their texts on a metal layer
PIN   = 2
LABEL = 25
