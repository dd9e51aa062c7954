#!/usr/bin/env python3
"""xschem SVG with its layer classes written out on each element, for ImageMagick."""

import re
import sys

# ImageMagick's own SVG renderer nests a graphic context for every class it
# meets and gives up after a few hundred, so a large cell cannot be drawn
# until the classes are replaced by inline styles.


def main():
    source, target = sys.argv[1:]
    with open(source) as stream:
        text = stream.read()
    styles = {name: " ".join(body.split()) for name, body in re.findall(r"\.(l\d+)\{([^}]*)\}", text)}

    def inline(match):
        style = styles[match.group(1)]
        return f'style="{style} {match.group(2) or ""}"'

    text = re.sub(r'class="(l\d+)"(?: style="([^"]*)")?', inline, text)
    with open(target, "w") as stream:
        stream.write(text)


if __name__ == "__main__":
    main()
