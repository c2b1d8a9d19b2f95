C0 XIN VSUBS 10f
C1 XOUT VSUBS 3f
