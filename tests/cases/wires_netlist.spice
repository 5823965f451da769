** a level of switch instances
.subckt level p q r s vssa
x1 p q
+ r vssa sw
x2 q p s vssa sw
xd[1] p q r vssa sw
xother p q other
.ends
