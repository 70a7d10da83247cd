# Top-plate straps short of the bank's spine

Moving the bank's met4 spine from the middle of the array to its side opened both banks in LVS: five groups of top plates were no longer on N, and the bank's switch nodes came apart in the extracted core.

The straps between the rows were drawn across the active columns only, from the first unit's stub to the last. With the spine outside that span, no strap reached it.

Each strap now runs to the spine wherever the spine is placed, and the banks match again.
