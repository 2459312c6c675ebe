# Vias of one net close together on a track

In the comparator's gate channel two stubs of one net often meet a track from above and below 0.2 to 0.4 um apart (cal at XNB and XPS, outp at XG3 and XG4), and some metal3 trunks landed within 0.46 um of their own net's stubs. Each left Via1 closer than 0.22 um (V1.b) and a Metal2 notch (M2.b), which the script's check did not see because it compared only different nets. Stubs that meet now share one via with a Metal2 bridge, and the check also reports a trunk within 0.46 um of its own stubs, so such trunks sit on the stub or clear of it.
