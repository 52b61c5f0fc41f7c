DRAWING = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Substrate": (40, 0),
    "TEXT": (63, 0),
    "prBoundary": (189, 0),
}

PIN = {
    "Metal1": (8, 2),
    "Metal2": (10, 2),
    "Metal3": (30, 2),
}

TEXT = {
    "Metal1": (8, 25),
    "Metal2": (10, 25),
    "Metal3": (30, 25),
}


def drawing(name):
    try:
        return DRAWING[name]
    except KeyError:
        raise KeyError(f"layer {name!r} is not in the SG13G2 drawing map") from None


def pin(name):
    try:
        return PIN[name]
    except KeyError:
        raise KeyError(f"layer {name!r} has no pin purpose in the map") from None


def text(name):
    try:
        return TEXT[name]
    except KeyError:
        raise KeyError(f"layer {name!r} has no text purpose in the map") from None
