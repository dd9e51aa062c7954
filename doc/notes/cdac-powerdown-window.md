# Power-down leakage window not settled

After the bench's power-down state was changed to the new one (top plates on vcmt, vcmt pulled to vssa), pd_leak_na read 210 nA at tt, against 4 nA from an .op of the same state. vcmt fell through the bench's 2.5 kOhm into about 22 pF of decoupling and top plates, a time constant of 55 ns, so the 30 ns window still saw the plates and the bottom plates moving, and their junction charge to the vdda wells. The bench now pulls vcmt to vssa through a 250 Ohm switch on pd, which settles it well before the window, and pd_leak_na matches the .op (5.6 nA at tt, 83 nA at fast_hot).
