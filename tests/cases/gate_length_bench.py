# Deck lines of a bench, one device at 40 nm and one with its length in a field
LOAD = "Nload out in vss vss nmos_lvt nfin=2 l=20n"


def deck(length):
    return [LOAD, "Nlong out in vss vss nmos_lvt nfin=2 l=40n", f"Nfield out in vss vss nmos_lvt nfin=2 l={length}"]
