C0 XIN VSUBS 10f
C1 XIN VBP ten
C2 XOUT VSUBS 3f
