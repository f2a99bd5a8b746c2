NxESdDSkVGSzDXJn3scJ68nf6WjeUXQvo+sUw9uff8KDv6m9VvCf+XYvH9qs
ag/0/MMFx+KUF+6EOeevt4DvV39jyRMN2v7MeXRQtPaz68DPaNhgOHlV4Xkl
rDdUaDuCQGg/NR9mnEx2J08FyMESG059fUtcbuIGMCalhOH4HcJNBE6M2MA2
0fSR4y/6wo5gLVy6fWmi/GxnnMBr4khgFvw87/HP9khQEJ4gcXDaACd+j84P
i6B0Y/8P/BYGQt9DKcpt2VA2NLTI8u0UX7VOA+Rfg8U1fXaAy5o5cPGaIxtF
VG5VEz2+4ssE69wxbEcxjScG78ofaJoRWywXQPTHXs5sahyEXFhU0wgTvLkc
I/zMOhyX6uBqqyTive4ldURa5oaB3TGVntmZY8RlC5UvP3QKBcsUgug+UZwn
OhD4kzyqMuIk6I+ym2XynlWpASnfhWvKZmJtuJ2wJwoNR9pSkQtIMnbXHfj+
67UjmG2N6ziEM0hhh1/MRv+qcefSWXnMlgIBs1nm6jd1d7IC5VHEC2C6e20d
HBToqcP61/Sz7KUgI/pQtEBnQgnrKakJH3wpTB0++edZtU+5JkIOMrzRNoof
F7OtsfE/hqFu778URhgtmnyqD7d5Rat9D79+wiphIZaSJ7TZs+YHTFSryu+H
qWlqtJ+rqwswoaFzct0Nyi45Vh2e2TCaAdrl6qfjNuD4jfDAx4dUl679SCQ+
fWcvXlWbIOR6eVC6SpHhwTXbhWBXR88H3we0dfEzCZ7LknGpsSgyhXNQ57pA
zbLzf0KX2yCfw8JcQVe8
