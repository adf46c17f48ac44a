# Op-amp sizer
