* Kaudro model cards fitted at this corner
* kaudro_3p3v_30ma: the bench stopped before its card was written
