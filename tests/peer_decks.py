#!/usr/bin/env python3
# Deck reading by spicelib

import sys

from spicelib import SpiceEditor


# print each element of the top level as: element NAME NODE... = VALUE
def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: peer_decks.py DECK...")
    for path in sys.argv[1:]:
        editor = SpiceEditor(path)
        print(f"deck {path}")
        for name in editor.get_components():
            nodes = " ".join(editor.get_component_nodes(name))
            print(f"element {name} {nodes} = {editor.get_component_value(name)}")


if __name__ == "__main__":
    main()
