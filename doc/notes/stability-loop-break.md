# Breaking the common-mode loop

The first mixer_top placed cm_loop beside the other blocks, so the stability bench could reach vb_p2 only inside the top cell and had no place for its probes. A probe source inside the product would be an ideal source between blocks. mixer_top is therefore two levels: mixer_path holds every block but cm_loop, and mixer_top joins mixer_path and cm_loop at vb_p2. The stability bench instantiates the two itself and breaks vb_p2 with Tian's voltage and current probes, so the loop is opened without moving its operating point.
