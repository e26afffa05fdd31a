# Lane search aimed at the late edge of the eye

The first lane search moved the deskew code so that the slicer clock met the phase of the preamp eye's largest vertical opening. Through this package the received levels keep creeping toward their rails until the next transition, so that phase sits late in the UI, close to the next crossing. The tt lane passed, but its clock had little margin on one side, and the receiver-pad eye plot was centred off the eye for the same reason.

The cause is that the eye measurement reported the best vertical phase as the eye's centre, which is right for height and wrong for timing. The eye result now also gives the two ends of the open stretch, the search aims at the middle of that stretch, and the plot is centred there. A test holds the middle of a known eye with one late rising edge and one early falling edge.
