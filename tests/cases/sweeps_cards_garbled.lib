* Kaudro model cards, one parameter garbled, for tests/test_sweeps.py
.model kaudro_3p3v_30ma kaudro iload=0.03 vfit=3.3 gm1=1.4e-05 gm3=
