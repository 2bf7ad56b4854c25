+ as=0.5 ps=2.5 w=2 l=1
* A continuation line before any other line
.subckt cell G D VSS
.ends cell
