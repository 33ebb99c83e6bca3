# Bias OTA without headroom

The first bias loop used an NMOS-input OTA to hold the follower source at vmid. At tt the OTA output, which drives the LVT PMOS follower gate, sat at 0.33 V while the OTA tail node sat at 0.22 V, so the output-side input transistor had only 0.11 V across it and the loop gain collapsed (schematic operating point). The follower needs its gate about 0.57 V below vmid, which is below what an NMOS-input stage can reach. The OTA now has an LVT PMOS input pair with an NMOS mirror load, whose output can pull to within about 0.1 V of vss, and its tail comes from a poly resistor to vdd, so the loop cannot rest at zero current and needs no start-up circuit.
