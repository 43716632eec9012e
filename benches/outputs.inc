* 10 fF on every output
XCQ0 Q0 0 cparasitic c=10f
XCQ1 Q1 0 cparasitic c=10f
XCQ2 Q2 0 cparasitic c=10f
XCQ3 Q3 0 cparasitic c=10f
XCQ4 Q4 0 cparasitic c=10f
XCQ5 Q5 0 cparasitic c=10f
XCQ6 Q6 0 cparasitic c=10f
XCQ7 Q7 0 cparasitic c=10f
XCQ8 Q8 0 cparasitic c=10f
XCQ9 Q9 0 cparasitic c=10f
XCQ10 Q10 0 cparasitic c=10f
XCQ11 Q11 0 cparasitic c=10f
XCQ12 Q12 0 cparasitic c=10f
XCQ13 Q13 0 cparasitic c=10f
XCQ14 Q14 0 cparasitic c=10f
XCQ15 Q15 0 cparasitic c=10f
