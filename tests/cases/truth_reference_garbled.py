# prints the majority cell's table with an x in place of one output bit
print("""A B C Y
0 0 0 1
0 0 1 1
0 1 0 1
0 1 1 x
1 0 0 1
1 0 1 0
1 1 0 0
1 1 1 0""")
