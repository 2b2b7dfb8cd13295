# Counter snapshot taken on the reference's falling edge

The snapshot pulse generator first had an even number of inverters in its delay, so the NOR gate made a window that stayed open from the synchroniser's rise until the reference fell, instead of a short pulse. The latches then followed the state register and held the count of the falling reference edge, which the tdc bench at tt showed as two 250 MHz arrivals decoding 48 eighths away from the arrivals with a shorter high time. The delay now has an odd number of inverters, which closes the pulse after a few gate delays.
