# Enable switch kicking the tail gate

With the enable switch between the tail and VSS, start-up took 250 ns at tt. When EN rose, the tail's source fell from about 0.6 V to VSS and pulled TG down by 0.2 V through the tail's gate capacitance, and the control needed 200 ns to charge it back.

The switch now sits between the pair's sources and the tail's drain. With EN low the tail's drain rests at VSS, so its gate sees only the small overlap charge at the edge. Start-up at tt fell to 6 to 10 ns (exploratory decks).
