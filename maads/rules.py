GRID = 5

# lengths in nm, areas in nm2
RULES = {
    "Act.a": 150,
    "Act.b": 210,
    "Gat.a": 130,
    "Gat.b": 180,
    "Gat.c": 180,
    "Gat.d": 70,
    "Cnt.a": 160,
    "Cnt.b": 180,
    "Cnt.c": 70,
    "Cnt.d": 70,
    "Cnt.e": 140,
    "Cnt.f": 110,
    "M1.a": 160,
    "M1.b": 180,
    "M1.c1": 50,
    "M1.d": 90000,
    "M1.e": 220,
    "V1.a": 190,
    "V1.b": 220,
    "V1.c": 10,
    "V1.c1": 50,
    "Mn.a": 200,
    "Mn.b": 210,
    "Mn.c": 5,
    "Mn.c1": 50,
    "Mn.d": 144000,
    "Vn.a": 190,
    "Vn.b": 220,
    "Vn.c": 5,
    "Vn.c1": 50,
    "NW.a": 620,
    "NW.b1": 1800,
    "NW.c": 310,
    "NW.d": 310,
    "NW.e": 240,
    "NW.f": 240,
    "pSD.a": 310,
    "pSD.b": 310,
    "pSD.c1": 30,
    "pSD.d": 180,
    "pSD.d1": 30,
    "pSD.j": 300,
}


def rule(name):
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"rule {name!r} is not in the project's rule table") from None


def on_grid(value_nm):
    return int(value_nm) == value_nm and int(value_nm) % GRID == 0


def up(value_nm):
    return -(-value_nm // GRID) * GRID


def down(value_nm):
    return value_nm - value_nm % GRID
