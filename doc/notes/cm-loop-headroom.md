# cm_loop input headroom

An nfet pair that senses the output common mode at 1.4 V directly sits with its tail near 0.75 V, so its output cannot fall to the 0.6 to 0.8 V that the bleed-2 gates need. The sense and reference are therefore divided to 0.8 of their value by matched res_high_po dividers. The first pair (5 um by 0.25 um) still left its tail out of saturation at ss and -40 C. The pair is now 16 um wide, in weak inversion.
