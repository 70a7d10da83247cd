# Layout drawn over its previous run

The bank passed Magic's DRC on its second run while the shapes that the first run had flagged were still in the GDS. The half then kept failing met1.2 at an edge that the script no longer drew.

The drawing script loads each cell by name before it paints, and Magic loads the .mag that the previous run saved in build/layout/. Every run therefore painted over the last one, and a fix could never remove a shape.

The script now deletes build/layout/*.mag before it starts Magic. Both cells were checked again from an empty folder, and the bank's DRC and LVS passed as before.
