# Sliver in the pair's source jog

The first drawing of the pair's shared-diffusion chain failed met2.1 with a 0.13 um wide piece of met2 at the left end of the source strap.

The jog that takes the common source up to its track was drawn from the strap's box with its x and y entries swapped, so it sat 0.3 um below the strap and touched it only at a corner.

The jog now starts from the strap's own bottom and top, and the pair is clean in both decks.
