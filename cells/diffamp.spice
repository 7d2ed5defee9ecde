.subckt diffamp clamp tia_out vref imon ib en_n vdda vss

* A2
Xa2 positive negative imon ib en_n vdda vss opamp_out

* gain network
* four equal 200 kohm legs of four 50 kohm units each, so that gain and common-mode rejection rest on matching alone
* tia_out input leg
Xin_negative1 tia_out negative_1 vss rppd w=0.5u l=97u
Xin_negative2 negative_1 negative_2 vss rppd w=0.5u l=97u
Xin_negative3 negative_2 negative_3 vss rppd w=0.5u l=97u
Xin_negative4 negative_3 negative vss rppd w=0.5u l=97u

* feedback leg
Xfeedback1 imon feedback_1 vss rppd w=0.5u l=97u
Xfeedback2 feedback_1 feedback_2 vss rppd w=0.5u l=97u
Xfeedback3 feedback_2 feedback_3 vss rppd w=0.5u l=97u
Xfeedback4 feedback_3 negative vss rppd w=0.5u l=97u

* clamp input leg
Xin_positive1 clamp positive_1 vss rppd w=0.5u l=97u
Xin_positive2 positive_1 positive_2 vss rppd w=0.5u l=97u
Xin_positive3 positive_2 positive_3 vss rppd w=0.5u l=97u
Xin_positive4 positive_3 positive vss rppd w=0.5u l=97u

* vref leg
Xreference1 vref reference_1 vss rppd w=0.5u l=97u
Xreference2 reference_1 reference_2 vss rppd w=0.5u l=97u
Xreference3 reference_2 reference_3 vss rppd w=0.5u l=97u
Xreference4 reference_3 positive vss rppd w=0.5u l=97u

* lead capacitors
* 1 pF across the feedback leg cancels the pole of the 100 kohm input node with the pair's gate capacitance
Xlead_feedback imon negative cap_cmim w=25.8u l=25.8u
* same across the reference leg, so the bridge stays balanced at high frequency
Xlead_reference vref positive cap_cmim w=25.8u l=25.8u

* wire loads
Xcw_negative negative vss cparasitic c=2f
Xcw_positive positive vss cparasitic c=2f

.ends
