These pictures are generated from the xschem cells by `make schematics`, so they are remade rather than edited.
