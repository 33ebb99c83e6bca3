# PFD figures not read

The first post script printed its figures with the bench name in front (pfd.dn_1ns_ns = 2.76), and the sign-off tool reported that no figure was printed. The tool reads only bare names and adds the bench name itself, so a name with a dot is not taken as a figure.

The post script now prints bare names (dn_1ns_ns = ...), which the tool reports as pfd.dn_1ns_ns.
