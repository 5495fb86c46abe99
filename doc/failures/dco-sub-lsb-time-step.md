# Sub-LSB DNL read from runs at 4 ps steps

The first sub-LSB runs of the dco bench took the 4 ps maximum step of the bench's other runs. At ff they gave a worst DNL of 0.198 units at the carry into fine_sub3, and the bits' steps added to 14.82 units against the 15 of the whole bank. The rising and falling edges of one run gave periods up to 0.005 ps apart, about a fifth of the unit (0.026 ps at ff), so the figure was mostly the solver's interpolation between time points. The same points at 2 ps steps gave rising and falling periods within 0.001 ps of each other, steps of 1.045, 2.039, 3.979 and 7.998 units (15.06 in all) and a worst DNL of 0.104 units, and a repeat of the bench gave the same steps to the third decimal. The sub-LSB runs now take 2 ps steps, which adds about 66 s of CPU to the bench at each corner against 40 s at 4 ps. The runs that showed it were `signoff sim signoff/akita.toml dco --corner ff` on the revised DCO, and the same seven points run alone at 2 ps.
