* star, net A joins its port and two capacitors through one inner node
.subckt star A B C
X0 A__t1 B sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 A__t2 C sky130_fd_pr__cap_mim_m3_1 l=10 w=10
R0 A A__c 100
R1 A__c A__t1 200
R2 A__c A__t2 400
R3 A__t2 A__x FIRST
R4 A__t1 A__x SECOND
C0 A__x B 1f
.ends star
